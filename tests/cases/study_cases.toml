# Two cases of a crossing study, in the order the tests expect.

[[case]]
name     = "ss_rlow_m40_2v5"
process  = "ss"
passives = "low"
temp     = -40
vdd      = 2.5

[[case]]
name     = "ff_rhigh_125_5v5"
process  = "ff"
passives = "high"
temp     = 125
vdd      = 5.5
