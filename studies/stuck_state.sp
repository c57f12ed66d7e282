* stuck_state.sp          release of ref3tap from a stuck start-up state

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Run from the project's root with a .spiceinit that holds set ngbehavior=hsa
* and set num_threads=1 (SPICE_USERINIT_DIR), as sign-off does:
*   ngspice -b studies/stuck_state.sp
* The cell comes from the .include line. P2 is named on the set p2 line of
* the control section (xp2, or the device at vdd of a series stack). Change the corner on the .lib
* line, the supply with vdd, the temperature with .temp and the start of pb
* with pb_drop.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" sf
.include netlist/ref3tap.spice

.param vdd=5.5 pb_drop=1.04
.temp -40
Vsupply vdd 0 {vdd}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* ------------------------------------------------------------------------------
* Stuck state
* ------------------------------------------------------------------------------
* st low, pb pb_drop under vdd, the taps near 0 V and the CTAT loop off. The
* other nets come from the operating point with these held.

.ic v(xdut.st)=34m v(xdut.pb)={vdd - pb_drop}
.ic v(vref_0p2)=0.28m v(vref_1p0)=1.4m v(vref_2p0)=2.8m
.ic v(xdut.n6)=0 v(xdut.r2t)=0 v(xdut.pc)={vdd} v(xdut.pcc)={vdd}

* Both solves start near the working point, because from zero they can land
* on a false solution of the kit's resistor body.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={vdd - 1.2} v(xdut.pbc)={vdd - 1.45} v(xdut.pc)={vdd - 1.25} v(xdut.pcc)={vdd - 1.45}
.nodeset v(xdut.ng)=0.6 v(xdut.ngc)=0.8 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.6
.nodeset v(xdut.z)=1.9
.option noopiter
.option method=gear klu

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* vref_1p0_dc is the working point at the same supply and temperature. It
* counts (dc_valid = 1) where the taps are ordered between the rails,
* vref_1p0 lies within 2 % of half vref_2p0 and the inner nets lie within the
* rails. A power-up transient seeds a second solve where the first fails.
*
* released is 1 where vref_1p0 ends within 1 % of vref_1p0_dc and
* outside_rails_v is at most 0.1 V. release_us is the last time at which
* vref_1p0 lies outside that band. p2_share_end_pct is the current of P2 in
* the PTAT current (four times one M3C device) at the end.
*
* Above about 150 V across one unit the kit's resistor body turns negative.
* A solve can land on that branch and stay there, with nets at kilovolts and
* the loop held off whatever the size of P2. outside_rails_v, the largest
* excursion of the taps and named inner nets beyond the rails at the start or
* the end, shows such a run, which must be repeated with a shorter step.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
set p2 = xp2

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------
* tstep is 10 ns, which makes the first step about 0.1 ns, and the step is
* held to 0.2 us, because longer steps put some runs on the false branch.

save all @m.xdut.{$p2}.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xm3c_1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 1m 0 0.2u

let last             = length(time) - 1
let supply           = v(vdd)[last]
let p2_current       = @m.xdut.{$p2}.msky130_fd_pr__pfet_g5v0d10v5[id]
let ptat_current     = 4 * @m.xdut.xm3c_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let p2_start_ua      = p2_current[0] * 1e6
let p2_end_na        = p2_current[last] * 1e9
let p2_share_end_pct = p2_current[last] / ptat_current[last] * 100
let vref_1p0_end     = v(vref_1p0)[last]
let st_end           = v(xdut.st)[last]
let pb_under_vdd_end = supply - v(xdut.pb)[last]

let outside_rails_v = 0
foreach net vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.n6 xdut.r1t xdut.r2t xdut.st xdut.z
  let above = max(v($net)[0], v($net)[last]) - supply
  let below = -min(v($net)[0], v($net)[last])
  let outside_rails_v = max(outside_rails_v, max(above, below))
end

* ------------------------------------------------------------------------------
* Working point
* ------------------------------------------------------------------------------

let attempt = 0
let valid   = 0
while attempt < 2
  if attempt = 1
    optran 0 0 0 1u 300u 30u
  end
  op
  let supply = v(vdd)
  let valid  = 1
  if v(vref_0p2) <= 0 | v(vref_1p0) <= v(vref_0p2) | v(vref_2p0) <= v(vref_1p0) | v(vref_2p0) >= supply
    let valid = 0
  end
  if abs(v(vref_1p0) / (0.5 * v(vref_2p0)) - 1) > 0.02
    let valid = 0
  end
  foreach net pb pbc pc pcc ng ngc n6 r1t r2t st z
    if v(xdut.$net) < -0.02 | v(xdut.$net) > supply + 0.02
      let valid = 0
    end
  end
  if valid = 1
    break
  end
  let attempt = attempt + 1
end
let vref_1p0_dc = v(vref_1p0)
set reference = "$&vref_1p0_dc"
set dc_valid  = "$&valid"

* ------------------------------------------------------------------------------
* Verdict
* ------------------------------------------------------------------------------

setplot tran1
let vref_1p0_dc = $reference
let off         = abs(v(vref_1p0) / vref_1p0_dc - 1) gt 0.01
let index       = vector(length(time))
let worst       = vecmax(off * index)
let release_us  = 0
if worst > 0
  let release_us = time[worst] * 1e6
end
let released = 0
if abs(vref_1p0_end / vref_1p0_dc - 1) <= 0.01 & outside_rails_v <= 0.1
  let released = 1
end

echo "vref_1p0_dc = $&vref_1p0_dc"
echo "dc_valid = $dc_valid"
echo "vref_1p0_end = $&vref_1p0_end"
echo "released = $&released"
echo "release_us = $&release_us"
echo "st_end = $&st_end"
echo "pb_under_vdd_end = $&pb_under_vdd_end"
echo "p2_start_ua = $&p2_start_ua"
echo "p2_end_na = $&p2_end_na"
echo "p2_share_end_pct = $&p2_share_end_pct"
echo "outside_rails_v = $&outside_rails_v"
.endc

.end
