# ==============================================================================
# sizing_arrays.toml          small arrays for the layout check tests
# ==============================================================================

cell = "pairs"
kit  = "sky130"
pins = ["vdd", "vss", "na", "nb"]

[unit.nmos]
model = "nfet_g5v0d10v5"
w     = 2.0
l     = 1.0

[unit.pmos]
model  = "pfet_g5v0d10v5"
w      = 2.0
l      = 2.0
series = 2

[unit.resistor]
model = "res_xhigh_po_0p69"
l     = 5.0

[[device]]
name  = "NA"
unit  = "nmos"
d     = "na"
g     = "na"
s     = "vss"
b     = "vss"
units = 4

[[device]]
name  = "NB"
unit  = "nmos"
d     = "nb"
g     = "na"
s     = "vss"
b     = "vss"
units = 8

[[device]]
name    = "PA"
unit    = "pmos"
d       = "na"
g       = "pa"
s       = "vdd"
b       = "vdd"
columns = 2

[[device]]
name    = "PB"
unit    = "pmos"
d       = "pa"
g       = "pa"
s       = "vdd"
b       = "vdd"
columns = 3

[[device]]
name  = "RA"
unit  = "resistor"
ends  = ["nb", "vss"]
units = 3

[[array]]
devices = ["NA", "NB"]
pattern = "centroid"
ring    = "vss"

[[array]]
devices = ["PA", "PB"]
pattern = "centroid"
ring    = "vdd"
