# One degree above the range of the statement of work.

[[case]]
name     = "ss_rlow_126_2v5"
process  = "ss"
passives = "low"
temp     = 126
vdd      = 2.5
