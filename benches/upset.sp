* upset.sp          recovery of ref3tap from supply drop-outs and a fast step

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
* One run from 0 V carries every case. The supply powers up to {vdd} in
* 10 us, opening with a step to 0.3 V in 1 ns as the start-up bench's does,
* and holds it to 200 us, more than twice the longest settling of the
* start-up bench. Three cases follow, each with 1 us edges and each followed
* by a window of 200 us:
*   dropout   {vdd} to 0 V for 10 us and back, ending at 212 us
*   brownout  {vdd} to 1.0 V for 10 us and back, ending at 424 us
*   step      {vdd} to 2.5 V, held 200 us, then 2.5 V to {vdd} in 1 us,
*             ending at 826 us
* The run ends at 1026 us. No operating point is solved and no net is held:
* every case starts from the state that the run itself reached.

.param vdd=3.3
Vsupply vdd 0 pwl(0 0 1n 0.3 10u {vdd} 200u {vdd} 201u 0 211u 0 212u {vdd}
+ 412u {vdd} 413u 1.0 423u 1.0 424u {vdd} 624u {vdd} 625u 2.5 825u 2.5 826u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Gear, because the trapezoidal rule rings from step to step on the stiff
* nets of the extracted ladder. KLU, because Sparse is several times slower
* on the extraction. Three spice3 gmin steps where Newton fails, because the
* dynamic gmin stepping can overflow a power in the kit's resistor body.
* 1 TOhm from every net to ground keeps each power-up on its branch: with
* 10 TOhm or 1 POhm, runs of the upset bench at sf, -40 C stopped with a
* time step too small or ran off to hundreds of kilovolts on the resistor
* bodies, and with 1 TOhm 75 power-up runs on the extraction did neither.
* Its leakage from the nodes of the ladder moves the taps by about 0.15 %
* (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to
* 0.130 %/V at tt, a bias against the design.
* reltol 1e-4 and steps of at most 1 us from the first run, because an
* ngspice error voids a run even where a second run succeeds: with reltol
* 1e-3 and 2 us the first run stopped with a time step too small at sf,
* -40 C, 5.5 V in the CI run of 635fc75, and in 3 of 28 runs by hand at sf
* from -40 C to -30 C and 5.0 V to 5.5 V at 635fc75. With these settings
* none of 68 runs stopped (those 28, and every corner at -40, -35, -30 and
* 125 C and at 5.3 and 5.5 V), in about twice the time a run.
.option klu method=gear gminsteps=3 rshunt=1e12 reltol=1e-4

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The reference of each tap is its mean from 150 us to 200 us, after the
* power-up has settled at {vdd}; every case ends at {vdd} again.
*
* upset_dead is 1 where a reference lies more than 10 % from its target
* (0.2, 1.0 and 2.0 V), or where any tap at the end of a case's window lies
* more than 1 % from its reference, else 0. upset_settle_us is the latest
* time, counted from the end of a disturbance, from which every tap stays
* within 1 % of its reference, interpolated between samples; a tap outside
* its band at the end of a window gives the window's 200 us.
* upset_dropout_us, upset_brownout_us and upset_step_us give the same for
* each case.
*
* At 200 us and at the end of each window every probed net must lie within
* 0.1 V of the rails. A run outside them has left the physical solution
* (the kit's resistor body admits such states) and is run again, four runs
* at most: each run after the first halves the largest step, so that each
* new run takes another, more accurate path. attempts prints how many were
* needed. Steps are at most 1 us. Between those instants a net
* may lie outside the rails, as when a tap holds its charge while the
* supply falls.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
set nets = ( vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.r1t xdut.r2t xdut.n6 xdut.z )

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one.

let window    = 200u
let starts    = vector(3)
let starts[0] = 212u
let starts[1] = 424u
let starts[2] = 826u
let checks    = vector(4)
let checks[0] = 200u
let checks[1] = 412u
let checks[2] = 624u
let checks[3] = 1026u
let targets    = vector(3)
let targets[0] = 0.2
let targets[1] = 1.0
let targets[2] = 2.0
let references = vector(3) * 0
let settles    = vector(3) * 0
let attempts   = 0
let physical   = 0
let largest    = 1u
let outside    = 0
let probe      = 0
let moment     = 0
let at         = 0
let supply     = 0
let dead       = 0
let tap        = 0
let case       = 0
let settle     = 0
let start      = 0
let stop       = 0
let final      = 0
let worst      = 0
let before     = 0
let after      = 0
let cross      = 0

* ------------------------------------------------------------------------------
* Run and rails
* ------------------------------------------------------------------------------

while attempts < 4 & physical = 0
  tran 0.5u 1026u 0 $&largest uic
  let attempts = attempts + 1
  let outside  = 0
  let moment   = 0
  while moment < 4
    let at     = vecmax((time le checks[moment] + 1n) * vector(length(time)))
    let supply = v(vdd)[at]
    foreach net $nets
      let probe = 1e9
      let probe = v($net)[at]
      if probe < -0.1 | probe > supply + 0.1
        let outside = outside + 1
      end
    end
    let moment = moment + 1
  end
  if outside = 0 & time[length(time) - 1] >= 1025u
    let physical = 1
  else
    echo "upset: attempt $&attempts left the rails or stopped early"
    let largest = largest / 2
  end
end
echo "attempts = $&attempts"

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

let dead = 1 - physical
let tap  = 0
while tap < 3 & physical > 0
  if tap = 0
    let wave = v(vref_0p2)
  end
  if tap = 1
    let wave = v(vref_1p0)
  end
  if tap = 2
    let wave = v(vref_2p0)
  end
  meas tran reference avg wave from=150u to=200u
  let references[tap] = reference
  if abs(reference / targets[tap] - 1) > 0.1
    let dead = 1
  end
  let deviation = abs(wave / reference - 1)
  let index     = vector(length(time))
  let case      = 0
  while case < 3
    let start  = starts[case]
    let stop   = start + window
    let off    = (deviation gt 0.01) and (time gt start + 1n) and (time le stop + 1n)
    let worst  = vecmax(off * index)
    let final  = vecmax((time le stop + 1n) * index)
    let settle = 0
    if worst > 0
      let settle = window * 1e6
      if worst < final
        let before = deviation[worst]
        let after  = deviation[worst + 1]
        let cross  = time[worst] + (time[worst + 1] - time[worst]) * (before - 0.01) / (before - after)
        let settle = (cross - start) * 1e6
      else
        let dead = 1
      end
    end
    if settle > settles[case]
      let settles[case] = settle
    end
    let case = case + 1
  end
  let tap = tap + 1
end

if physical > 0
  let upset_settle_us   = vecmax(settles)
  let upset_dropout_us  = settles[0]
  let upset_brownout_us = settles[1]
  let upset_step_us     = settles[2]
  echo "upset_dead = $&dead"
  echo "upset_settle_us = $&upset_settle_us"
  echo "upset_dropout_us = $&upset_dropout_us"
  echo "upset_brownout_us = $&upset_brownout_us"
  echo "upset_step_us = $&upset_step_us"
else
  echo "upset_dead = failed"
  echo "upset_settle_us = failed"
  echo "upset_dropout_us = failed"
  echo "upset_brownout_us = failed"
  echo "upset_step_us = failed"
end
.endc

.end
