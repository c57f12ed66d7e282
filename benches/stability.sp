* stability.sp          ripple of the CTAT loop of ref3tap after power-up

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
* The ramp opens with a 50 mV step in 10 ns, as the start-up bench's does,
* because at 125 C ngspice crawls while the supply is within millivolts of 0 V.
Vsupply vdd 0 pwl(0 0 10n 50m 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* KLU solves the large extracted netlist several times faster than Sparse.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body. 1 TOhm from
* every net to ground, because at 125 C the slow ramp on the cascoded
* extraction stopped with a time step too small on a fragment of vss.
.option klu gminsteps=3 rshunt=1e12
* Every net starts at 0 V with the supply (uic), so no operating point is
* solved, whose Newton steps overflowed the resistor body at sf and -40 C.
.tran 0.5u 200u uic

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* r2t carries VGS6 and swings by hundreds of millivolts where the loop through
* M6 and M8 oscillates. Taps out of order or outside the rails at the end print
* every figure as failed, as in the dcop bench.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
run
meas tran r2t_high max v(xdut.r2t) from=150u to=200u
meas tran r2t_low min v(xdut.r2t) from=150u to=200u
meas tran mid_high max v(vref_1p0) from=150u to=200u
meas tran mid_low min v(vref_1p0) from=150u to=200u
let last  = length(time) - 1
let vlow  = v(vref_0p2)[last]
let vmid  = v(vref_1p0)[last]
let vtop  = v(vref_2p0)[last]
let vsup  = v(vdd)[last]
let alive = 1
if vmid < 0.5
  let alive = 0
end
if vlow < 0
  let alive = 0
end
if vlow > vmid
  let alive = 0
end
if vmid > vtop
  let alive = 0
end
if vtop > vsup
  let alive = 0
end
if alive > 0
  let r2t_pp_mv = (r2t_high - r2t_low) * 1000
  let v1p0_pp_mv = (mid_high - mid_low) * 1000
  echo "r2t_pp_mv = $&r2t_pp_mv"
  echo "v1p0_pp_mv = $&v1p0_pp_mv"
else
  echo "r2t_pp_mv = failed"
  echo "v1p0_pp_mv = failed"
end
.endc

.end
