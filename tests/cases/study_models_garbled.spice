* the unit without its body model
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.0592}
.ends sky130_fd_pr__res_xhigh_po
