* ctat_loop.sp          power-up of ref3tap and the swing of its CTAT loop

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Run from the project's root with a .spiceinit that holds set ngbehavior=hsa
* and set num_threads=1 (SPICE_USERINIT_DIR), as sign-off does:
*   ngspice -b studies/ctat_loop.sp
* Change the corner on the .lib line, the supply with vdd and the temperature
* with .temp.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include netlist/ref3tap.spice

.param vdd=3.3
.temp 27
Vsupply vdd 0 pwl(0 0 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

.tran 0.2u 400u

* ------------------------------------------------------------------------------
* Swing over the last 100 us
* ------------------------------------------------------------------------------

.control
run
meas tran r2t_min min v(xdut.r2t) from=300u to=400u
meas tran r2t_max max v(xdut.r2t) from=300u to=400u
meas tran n6_min min v(xdut.n6) from=300u to=400u
meas tran n6_max max v(xdut.n6) from=300u to=400u
meas tran v1p0_min min v(vref_1p0) from=300u to=400u
meas tran v1p0_max max v(vref_1p0) from=300u to=400u
.endc

.end
