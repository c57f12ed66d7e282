# A transistor corner the kit does not have.

[[case]]
name     = "xx_m40_2v5"
process  = "xx"
passives = "nom"
temp     = -40
vdd      = 2.5
