* startup.sp          start-up of ref3tap from a 10 us and a 10 ms ramp

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
* The supply ramps from 0 V to {vdd} in 10 us and the run goes on 500 us
* past the ramp, more than twice the 200 us of the settling row. A second
* run ramps over 10 ms and holds 1 ms. Each ramp opens with a step to 0.3 V
* in 1 ns, below the threshold of every device, because at 125 C ngspice
* crawls while the supply is under 0.3 V: the first run, then 1 ms long,
* took 248 s on the extraction at tt with an opening step of 50 mV in 10 ns,
* and 45 s with this one, which moved settle_us by 0.3 us. Both runs start with
* every net at 0 V (uic), which is exact with the supply at 0 V: an
* operating point there landed on a false solution of the kit's resistor
* body at ss_rhigh and 125 C on the cascoded schematic.
* Steps of at most 1 us and 20 us, because the cascoded extraction made
* every step several times dearer; the crossing of the band is interpolated.
* Steps of 100 us in the slow run ended outside the rails at four of seven
* points on the extraction, and steps of 40 us at up to two of ten. With
* P2 taken out (the fault startup_disabled), the slow run at tt, 125 C
* stopped with a time step too small at 4.95 ms with steps of 40 us, an
* error that voids the run, and ended dead and inside the rails with 20 us
* and with 10 us.
*
* A run that ends with any probed net more than 0.1 V outside the rails has
* left the physical solution (the kit's resistor body admits such states),
* and is run again, four runs at most: each run after the first halves the
* largest step, so that each new run takes another, more accurate path. The
* fast run takes reltol 1e-4 from its first run. The slow run starts from
* reltol 1e-3, and its second run cuts it to 1e-4. A dead loop lies
* inside the rails, so it is judged, never run again.
*
* A run stops at once where a probed net lies 10 V outside the rails, where
* no net of the cell can be, and counts as outside them. Without the stop,
* the slow run at tt, 120 C, 2.6 V ran off at 2.95 ms, with vref_0p2 at
* 150 kV and vref_1p0 at -12 kV, and crawled in steps of about 2 ns until
* sign-off gave it up after 30 minutes (runs by hand at 635fc75); with the
* stop, the same slow run alone stopped at 2.89 ms after 29 s.

.param vdd=3.3
Vsupply vdd 0 pwl(0 0 1n 0.3 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Gear integration, because the trapezoidal rule rings from step to step on
* the stiff nets of the extracted ladder. KLU, because Sparse needed about
* 130 s for the first 30 us of the ramp at 125 C on the extraction.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body.
* 1 TOhm from every net to ground keeps each power-up on its branch: with
* 10 TOhm or 1 POhm, runs of the upset bench at sf, -40 C stopped with a
* time step too small or ran off to hundreds of kilovolts on the resistor
* bodies, and with 1 TOhm 75 power-up runs on the extraction did neither.
* Its leakage from the nodes of the ladder moves the taps by about 0.15 %
* (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to
* 0.130 %/V at tt, a bias against the design.
* reltol 1e-4 and steps of at most 1 us in the fast run from its first run,
* because an ngspice error voids a run even where a second run succeeds:
* with reltol 1e-3 and 2 us the fast run stopped with a time step too small
* at fs, -35 C, 2.5 V, in 1 of 40 runs by hand at every corner at -40, -35,
* 120 and 125 C and at 2.5 and 2.6 V at 635fc75, and with these settings in
* none of the same 40, each whole run in about 1.5 times the time.
.option method=gear klu gminsteps=3 rshunt=1e12 reltol=1e-4

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every tap is judged against its target (0.2, 1.0 and 2.0 V), never against
* the end of the same run alone, because a dead loop settles too.
*
* settle_us is the latest of the three taps to enter its 1 % band and stay,
* counted from the end of the 10 us ramp. The band lies around the tap's final
* value, the mean of the last 100 us. A tap whose final value lies more than
* 10 % from its target, or that is outside its band anywhere in those last
* 100 us, gives the run length of 500 us. The crossing is interpolated
* between the samples.
*
* dead is 1 where any tap ends the 10 ms ramp below half its target, else 0.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
set nets = ( vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.r1t xdut.r2t xdut.n6 xdut.z )
let attempts      = 0
let slow_attempts = 0
let physical      = 0
let largest       = 1u
let outside       = 0
let probe         = 0
let final_index   = 0
* supply from the source's last knot, which a stopped run can't move
let knots         = @Vsupply[pwl]
let supply        = knots[length(knots) - 1]
let ceiling       = supply + 10

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------

* each run stops where a probed net lies 10 V outside the rails
while attempts < 4 & physical = 0
  foreach net $nets
    stop when v($net) gt $&ceiling
    stop when v($net) lt -10
  end
  tran 0.5u 510u 0 $&largest uic
  delete all
  let attempts    = attempts + 1
  let final_index = length(time) - 1
  if time[final_index] < 510u - 1n
    echo "startup: fast attempt $&attempts stopped 10 V outside the rails"
  end
  let outside     = 0
  foreach net $nets
    let probe = 1e9
    let probe = v($net)[final_index]
    if probe < -0.1 | probe > supply + 0.1
      let outside = outside + 1
    end
  end
  if outside = 0
    let physical = 1
  else
    echo "startup: fast attempt $&attempts ended outside the rails on $&outside nets"
    let largest = largest / 2
  end
end
echo "attempts = $&attempts"

let ramp       = 10u
let runlength  = 500
let targets    = vector(3)
let targets[0] = 0.2
let targets[1] = 1.0
let targets[2] = 2.0
let settles    = vector(3) * 0
let finals     = vector(3) * 0

* settling of each tap
let tap = 0
while tap < 3
  if tap = 0
    let wave = v(vref_0p2)
  end
  if tap = 1
    let wave = v(vref_1p0)
  end
  if tap = 2
    let wave = v(vref_2p0)
  end
  meas tran final avg wave from=410u to=510u
  let finals[tap] = final
  let settle = runlength
  if abs(final / targets[tap] - 1) <= 0.1 & physical > 0
    let deviation = abs(wave / final - 1)
    let off       = (deviation gt 0.01) and (time gt ramp)
    let index     = vector(length(time))
    let worst     = vecmax(off * index)
    if time[worst] < 410u
      let settle = 0
      if worst > 0
        let before = deviation[worst]
        let after  = deviation[worst + 1]
        let cross  = time[worst] + (time[worst + 1] - time[worst]) * (before - 0.01) / (before - after)
        let settle = (cross - ramp) * 1e6
      end
    end
  end
  let settles[tap] = settle
  let tap = tap + 1
end

* printed before the second run, which leaves these vectors behind
let settle_us     = vecmax(settles)
let settle_0p2_us = settles[0]
let settle_1p0_us = settles[1]
let settle_2p0_us = settles[2]
let final_1p0     = finals[1]
echo "settle_us = $&settle_us"
echo "settle_0p2_us = $&settle_0p2_us"
echo "settle_1p0_us = $&settle_1p0_us"
echo "settle_2p0_us = $&settle_2p0_us"
echo "final_1p0 = $&final_1p0"

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------
* A missing tap leaves dead at 1, and so does a run outside the rails four
* times.

alter @Vsupply[pwl] = [ 0 0 1n 0.3 10m $&supply ]
let physical = 0
let largest  = 20u
option reltol=1e-3
while slow_attempts < 4 & physical = 0
  foreach net $nets
    stop when v($net) gt $&ceiling
    stop when v($net) lt -10
  end
  tran 10u 11m 0 $&largest uic
  delete all
  let slow_attempts = slow_attempts + 1
  let final_index   = length(time) - 1
  if time[final_index] < 11m - 1n
    echo "startup: slow attempt $&slow_attempts stopped 10 V outside the rails"
  end
  let outside       = 0
  foreach net $nets
    let probe = 1e9
    let probe = v($net)[final_index]
    if probe < -0.1 | probe > supply + 0.1
      let outside = outside + 1
    end
  end
  if outside = 0
    let physical = 1
  else
    echo "startup: slow attempt $&slow_attempts ended outside the rails on $&outside nets"
    let largest = largest / 2
    if slow_attempts = 1
      option reltol=1e-4
    end
  end
end
echo "slow_attempts = $&slow_attempts"

let dead = 1
if physical > 0 & v(vref_0p2)[final_index] >= 0.1 & v(vref_1p0)[final_index] >= 0.5 & v(vref_2p0)[final_index] >= 1.0
  let dead = 0
end
let slow_1p0 = v(vref_1p0)[final_index]
echo "dead = $&dead"
echo "slow_1p0 = $&slow_1p0"
.endc

.end
