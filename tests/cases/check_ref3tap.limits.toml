# ==============================================================================
# check_ref3tap.limits.toml          limits for the check tests
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_rhigh"
process = "ss"
vdd     = 3.3
temp    = 27
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_rlow"
process = "ff"
vdd     = 3.3
temp    = 27
res     = "low"
cap     = "low"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "fs"
process = "fs"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "supply_current"
figure = "dcop.idd_ua"
cell   = "ref3tap"
max    = 10
at     = { vdd = 5.5, temp = 125 }

[[spec]]
name   = "tempco_1v0"
figure = "tempco.tc_ppm"
cell   = "ref3tap"
max    = 150

# Its bench is not in the configuration yet
[[spec]]
name   = "settling"
figure = "startup.settle_us"
cell   = "ref3tap"
max    = 200

[[spec]]
name      = "mismatch_1v0"
figure    = "dcop.v1p0"
cell      = "ref3tap"
samples   = 30
statistic = "sigma/mean"
max       = 0.01

[[spec]]
name   = "mux_on_resistance"
figure = "mux_ron.ron_kohm"
cell   = "tapmux3"
max    = 5
