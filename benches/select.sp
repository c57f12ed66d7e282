* select.sp          taps of ref3tap through select changes of tapmux3

* ------------------------------------------------------------------------------
* Supply, cells and pin load
* ------------------------------------------------------------------------------

.param vdd=3.3
.param edge=10n
Vsupply vdd 0 pwl(0 0 1n 0.3 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap
Xmux    vdd 0 vref_0p2 vref_1p0 vref_2p0 sel0 sel1 en out tapmux3
Cpin    out 0 10p

* The cells power up from 0 V with every net at 0 V (uic), as in the
* start-up bench, opening with a step to 0.3 V in 1 ns, and settle for
* 300 us before the first change. An operating point from the nodesets of
* the dcop bench landed at tt on a state with every tap at 0.43 of its
* target on the extraction.
* Gear integration, because the trapezoidal rule rings from step to step on
* the stiff nets of the extracted ladder at this step size. KLU solves the
* large extracted netlists several times faster than Sparse.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body.
* 1 TOhm from every net to ground keeps each power-up on its branch: with
* 10 TOhm or 1 POhm, runs of the upset bench at sf, -40 C stopped with a
* time step too small or ran off to hundreds of kilovolts on the resistor
* bodies, and with 1 TOhm 75 power-up runs on the extraction did neither.
* Its leakage from the nodes of the ladder moves the taps by about 0.15 %
* (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to
* 0.130 %/V at tt, a bias against the design.
.option method=gear klu gminsteps=3 rshunt=1e12

* ------------------------------------------------------------------------------
* Select sequence
* ------------------------------------------------------------------------------
* Codes sel1 sel0 from the settled start: 10, then 01, 00, 10, 00, 01, 10, a
* change every 250 us from 320 us on. Both bits move together at 10 to 01 and
* 01 to 10, where the decoder passes through 11 or 00 on the way. The
* control inputs follow the supply up.

Ven   en   0 pwl(0 0 1n 0.3 10u {vdd})
Vsel1 sel1 0 pwl(0 0 1n 0.3 10u {vdd}
+ 320u {vdd} {320u + edge} 0
+ 820u 0 {820u + edge} {vdd}
+ 1070u {vdd} {1070u + edge} 0
+ 1570u 0 {1570u + edge} {vdd})
Vsel0 sel0 0 pwl(0 0
+ 320u 0 {320u + edge} {vdd}
+ 570u {vdd} {570u + edge} 0
+ 1320u 0 {1320u + edge} {vdd}
+ 1570u {vdd} {1570u + edge} 0)

* Steps of at most 2 us: the recovery is read from the last sample off its
* band, so it may read up to one step short, and the run takes about a
* third of the time that 0.5 us steps took on the extraction.
.tran 0.5u 1820u 0 2u uic

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each tap is judged against its value just before the first change. The
* recovery of a change is the last time before the next change at which any
* tap is more than 1 % off, counted from the change; a tap that is still off
* at the next change gives the whole 250 us. Taps that are not ordered
* between the rails before the first change print every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
run
meas tran low_settled find v(vref_0p2) at=319u
meas tran mid_settled find v(vref_1p0) at=319u
meas tran top_settled find v(vref_2p0) at=319u
meas tran supply find v(vdd) at=319u

let alive = 1
if mid_settled < 0.5
  let alive = 0
end
if low_settled < 0
  let alive = 0
end
if low_settled > mid_settled
  let alive = 0
end
if mid_settled > top_settled
  let alive = 0
end
if top_settled > supply
  let alive = 0
end

if alive > 0
  let off_low = abs(v(vref_0p2) / low_settled - 1) gt 0.01
  let off_mid = abs(v(vref_1p0) / mid_settled - 1) gt 0.01
  let off_top = abs(v(vref_2p0) / top_settled - 1) gt 0.01
  let off = off_low or off_mid or off_top
  let changes = vector(6) * 250u + 320u
  let recovery = vector(6) * 0
  let worst = 0
  let change = 0
  while change < 6
    let start = changes[change]
    let stop = start + 250u
    let last = vecmax(off * (time gt start) * (time lt stop) * time)
    if last > start
      let recovery[change] = (last - start) * 1e6
    end
    if recovery[change] > worst
      let worst = recovery[change]
    end
    let change = change + 1
  end
  let from_10_to_01 = recovery[0]
  let from_01_to_00 = recovery[1]
  let from_00_to_10 = recovery[2]
  let from_10_to_00 = recovery[3]
  let from_00_to_01 = recovery[4]
  let from_01_to_10 = recovery[5]
  echo "select_recovery_us = $&worst"
  echo "recovery_10_to_01_us = $&from_10_to_01"
  echo "recovery_01_to_00_us = $&from_01_to_00"
  echo "recovery_00_to_10_us = $&from_00_to_10"
  echo "recovery_10_to_00_us = $&from_10_to_00"
  echo "recovery_00_to_01_us = $&from_00_to_01"
  echo "recovery_01_to_10_us = $&from_01_to_10"
else
  echo "select_recovery_us = failed"
end
.endc

.end
