* dcop.sp          operating point of ref3tap

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
Vsupply vdd 0 {vdd}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* The solve starts with the taps at their targets and the loops near their
* usual bias. From zero it can settle on a false solution of the kit's
* resistor body, with the ladder near -1.3 kV or PB below ground. Where
* Newton fails, three spice3 gmin steps follow: the dynamic gmin stepping of
* ngspice can overflow a power in the body's expression, an error that voids
* the run, and on the cascoded extraction it took three times as long.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={vdd - 1.15} v(xdut.pbc)={vdd - 1.3} v(xdut.pc)={vdd - 1.2} v(xdut.pcc)={vdd - 1.4}
.nodeset v(xdut.ng)=0.62 v(xdut.ngc)=0.87 v(xdut.r1t)=0.054 v(xdut.r2t)=0.63 v(xdut.n6)=1.68
.nodeset v(xdut.x3)=0.15 v(xdut.x4)=0.2 v(xdut.z)={min(vdd, 2.9)}
.nodeset v(xdut.x8)={min(vdd, 2.9) - 1.3} v(xdut.y4)={min(vdd, 2.9) - 1.3}
* 1 POhm from every net to ground keeps the matrix from going singular
* where a resistor body's inner nodes float; without a shunt a Newton step
* overflowed the body at ss_rhigh on the extraction. 1 TOhm, which the
* power-up benches take, moved vref_1p0 by 1.4 mV at tt by its leakage from
* the many nodes of the ladder; 1 POhm moves it by microvolts.
.option klu gminsteps=3 rshunt=1e15

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* tap_error_pct is the worst of the three taps against 0.2, 1.0 and 2.0 V.
* A 1.0 V tap below 0.5 V, or a ladder that is not ordered between the rails,
* prints every figure as failed. A dead loop must not pass the current and
* mismatch rows, and a false solution must not pass any row.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Solve and check
* ------------------------------------------------------------------------------
* A solution counts when the taps are ordered between the rails, keep the
* ladder's 3 : 15 : 30 within 5 %, the inner nets lie within the rails and
* the cell draws current from vdd. One mismatch sample on the extraction
* gave -23 uA of supply current with every tap in place.
* Every test is written so that a missing net reads as false.
* Where the first operating point fails the check, a transient power-up of
* 200 us is taken as the start of a second one. Where that fails too, the
* end of a power-up from 0 V counts instead, if it passes the same check
* and no tap moved by more than 10 ppm over its last 100 us: at ss_rhigh,
* -40 C and 3.3 V both operating points of the extraction held every tap
* in place with 13.9 uA flowing back into vdd, and a power-up of 400 us
* reached the working point that the tempco sweep finds there. The circuit
* is reloaded first, because optran leaves its ramp of the sources on, and
* a power-up under it settled 3.3 mV high on vref_2p0 at that point, in a
* state that passes every check.

set rails = ( xdut.pb xdut.ng xdut.pc xdut.n6 xdut.pbc xdut.pcc xdut.ngc xdut.z )
set above = ( xdut.r1t xdut.r2t )
let attempt = 0
let alive   = 0
let last    = 0
let late    = 0
let settled = 1
let supply  = 0
let outside = 0
let probe   = 0
while attempt < 3 & alive = 0
  if attempt < 2
    if attempt = 1
      optran 0 0 0 1u 200u 20u
    end
    op
    let vlow   = v(vref_0p2)
    let vmid   = v(vref_1p0)
    let vtop   = v(vref_2p0)
    let vsup   = v(vdd)
    let supply = -i(Vsupply)
    let settled = 1
  else
    reset
    option method=gear
    tran 1u 400u 0 2u uic
    let last    = length(time) - 1
    let marks   = vector(length(time))
    let late    = vecmin(marks + 1e9 * (time lt 300u))
    let vlow    = v(vref_0p2)[last]
    let vmid    = v(vref_1p0)[last]
    let vtop    = v(vref_2p0)[last]
    let vsup    = v(vdd)[last]
    let supply  = -i(Vsupply)[last]
    let settled = 1
    if abs(v(vref_0p2)[late] - vlow) > 1e-5 * abs(vlow) | abs(v(vref_1p0)[late] - vmid) > 1e-5 * abs(vmid)
      let settled = 0
    end
    if abs(v(vref_2p0)[late] - vtop) > 1e-5 * abs(vtop)
      let settled = 0
    end
  end
  let inside  = vsup + 0.1
  let outside = 0
  foreach net $rails
    let probe = 1e9
    if attempt < 2
      let probe = v($net)
    else
      let probe = v($net)[last]
    end
    if probe < -0.1 | probe > inside
      let outside = outside + 1
    end
  end
  foreach net $above
    let probe = -1e9
    if attempt < 2
      let probe = v($net)
    else
      let probe = v($net)[last]
    end
    if probe < -0.1
      let outside = outside + 1
    end
  end
  let alive = 0
  if vmid >= 0.5 & vlow >= 0 & vlow <= vmid & vmid <= vtop & vtop <= vsup
    if abs(vmid / (0.5 * vtop) - 1) <= 0.05 & abs(vlow / (0.1 * vtop) - 1) <= 0.05
      if outside = 0 & supply > 0 & settled > 0
        let alive = 1
      end
    end
  end
  let attempt = attempt + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if alive > 0
  let idd_ua = supply * 1e6
  echo "idd_ua = $&idd_ua"
  echo "v0p2 = $&vlow"
  echo "v1p0 = $&vmid"
  echo "v2p0 = $&vtop"
  let worst = abs(vlow / 0.2 - 1)
  if abs(vmid / 1.0 - 1) > worst
    let worst = abs(vmid / 1.0 - 1)
  end
  if abs(vtop / 2.0 - 1) > worst
    let worst = abs(vtop / 2.0 - 1)
  end
  let tap_error_pct = worst * 100
  echo "tap_error_pct = $&tap_error_pct"
else
  echo "idd_ua = failed"
  echo "v0p2 = failed"
  echo "v1p0 = failed"
  echo "v2p0 = failed"
  echo "tap_error_pct = failed"
end
.endc

.end
