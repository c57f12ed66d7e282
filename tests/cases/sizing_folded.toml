# ==============================================================================
# sizing_folded.toml          folded stack, tall grid and a low tap
# ==============================================================================
# The stack of PA and PB has two odd counts, so it folds into three strip
# columns about a centre dummy. The grid of tall units has nine stripe nets,
# so its only row needs a rung between the row and its tracks. RA has a tap
# one unit above its bottom end.

cell = "folded"
kit  = "sky130"
pins = ["vdd", "vss", "pa", "a", "c", "f"]

[unit.nmos]
model = "nfet_g5v0d10v5"
w     = 10.0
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
name    = "PA"
unit    = "pmos"
d       = "pa"
g       = "pa"
s       = "vdd"
b       = "vdd"
columns = 9

[[device]]
name    = "PB"
unit    = "pmos"
d       = "a"
g       = "pa"
s       = "vdd"
b       = "vdd"
columns = 11

[[device]]
name  = "NA"
unit  = "nmos"
d     = "a"
g     = "c"
s     = "b"
b     = "vss"
units = 1

[[device]]
name  = "NB"
unit  = "nmos"
d     = "c"
g     = "c"
s     = "e"
b     = "vss"
units = 1

[[device]]
name  = "NC"
unit  = "nmos"
d     = "f"
g     = "c"
s     = "g"
b     = "vss"
units = 1

[[device]]
name  = "ND"
unit  = "nmos"
d     = "h"
g     = "c"
s     = "i"
b     = "vss"
units = 1

[[device]]
name  = "RA"
unit  = "resistor"
ends  = ["a", "vss"]
units = 3
taps  = { f = 1 }

[[array]]
devices = ["PA", "PB"]
pattern = "centroid"
ring    = "vdd"

[[array]]
devices = ["NA", "NB", "NC", "ND"]
pattern = "interdigitated"
ring    = "vss"
