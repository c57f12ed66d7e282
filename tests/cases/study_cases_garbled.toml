# A case table cut short.

[[case]]
name     = "ss_rlow_m40_2v5"
process  = "ss
