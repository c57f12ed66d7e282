* two units of the ladder and a capacitor, as Magic writes them
.subckt ladder a b vss
X1 a m vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X2 m b vss sky130_fd_pr__res_xhigh_po_0p69 l=10
C1 m vss 1f
.ends
