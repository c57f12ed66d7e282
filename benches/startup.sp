* startup.sp          start-up of ref3tap from a 10 us and a 10 ms ramp

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
* The supply ramps from 0 V to {vdd} in 10 us and the run goes on 1 ms past
* the ramp. A second run ramps over 10 ms and holds 1 ms. Each ramp opens
* with a 50 mV step in 10 ns, far below any threshold, because at 125 C the
* kit's models held ngspice to steps of nanoseconds while the supply was
* within a few millivolts of 0 V. The 10 ms ramp without the step had
* reached 2.5 us after five minutes on the extraction. Both runs start
* with every net at 0 V (uic), which is exact with the supply at 0 V: an
* operating point there landed on a false solution of the kit's resistor
* body at ss_rhigh and 125 C on the cascoded schematic.
* Steps of at most 2 us and 40 us, because the cascoded extraction made
* every step several times dearer; the crossing of the band is interpolated.

.param vdd=3.3
Vsupply vdd 0 pwl(0 0 10n 50m 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Gear integration, because the trapezoidal rule rings from step to step on
* the stiff nets of the extracted ladder. KLU, because Sparse needed about
* 130 s for the first 30 us of the ramp at 125 C on the extraction.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body. 1 TOhm from
* every net to ground, because at 125 C the slow ramp on the cascoded
* extraction stopped with a time step too small on a fragment of vss.
.option method=gear klu gminsteps=3 rshunt=1e12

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
* 100 us, gives the run length of 1000 us. The crossing is interpolated
* between the samples.
*
* dead is 1 where any tap ends the 10 ms ramp below half its target, else 0.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------

tran 0.5u 1010u 0 2u uic

let ramp       = 10u
let runlength  = 1000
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
  meas tran final avg wave from=910u to=1010u
  let finals[tap] = final
  let settle = runlength
  if abs(final / targets[tap] - 1) <= 0.1
    let deviation = abs(wave / final - 1)
    let off       = (deviation gt 0.01) and (time gt ramp)
    let index     = vector(length(time))
    let worst     = vecmax(off * index)
    if time[worst] < 910u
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
* A missing tap leaves dead at 1.

let supply = v(vdd)[length(time) - 1]
alter @Vsupply[pwl] = [ 0 0 10n 50m 10m $&supply ]
tran 10u 11m 0 40u uic

let last = length(time) - 1
let dead = 1
if v(vref_0p2)[last] >= 0.1 & v(vref_1p0)[last] >= 0.5 & v(vref_2p0)[last] >= 1.0
  let dead = 0
end
let slow_1p0 = v(vref_1p0)[last]
echo "dead = $&dead"
echo "slow_1p0 = $&slow_1p0"
.endc

.end
