# ==============================================================================
# sizing_small.toml          small sizing file for the netlister tests
# ==============================================================================

cell = "small"
kit  = "sky130"
pins = ["vdd", "vss", "out", "mid"]

[unit.pmos]
model  = "pfet_g5v0d10v5"
w      = 4.0
l      = 20.0
series = 3

[unit.resistor]
model = "res_xhigh_po_0p69"
l     = 20.0

[[device]]
name    = "MA"
unit    = "pmos"
d       = "out"
g       = "bias"
s       = "vdd"
b       = "vdd"
columns = 2

[[device]]
name  = "MB"
model = "nfet_g5v0d10v5"
d     = "bias"
g     = "bias"
s     = "vss"
b     = "vss"
w     = 10.0
l     = 4.0
units = 3

[[device]]
name  = "RA"
unit  = "resistor"
ends  = ["out", "vss"]
units = 5
taps  = { mid = 2 }

[[device]]
name    = "RB"
unit    = "resistor"
ends    = ["bias", "vss"]
strings = 2
units   = 2

[[device]]
name   = "CA"
model  = "cap_mim_m3_1"
top    = "mid"
bottom = "vss"
w      = 10.0
l      = 10.0
units  = 2
