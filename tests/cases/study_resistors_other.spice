* a unit of the ladder and a generic poly resistor
.subckt ladder a b vss
X1 a m vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X2 m b vss sky130_fd_pr__res_generic_po w=1 l=10
.ends
