* select.sp          taps of ref3tap through select changes of tapmux3

* ------------------------------------------------------------------------------
* Supply, cells and pin load
* ------------------------------------------------------------------------------

.param vdd=3.3
.param edge=10n
Vsupply vdd 0 {vdd}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap
Xmux    vdd 0 vref_0p2 vref_1p0 vref_2p0 sel0 sel1 en out tapmux3
Cpin    out 0 10p

* Same start as the dcop bench, so that the operating point is the live one.
* Gear integration, because the trapezoidal rule rings from step to step on
* the stiff nets of the extracted ladder at this step size. KLU solves the
* large extracted netlists several times faster than Sparse.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2 v(out)=2
.nodeset v(xdut.pb)={vdd - 1.3} v(xdut.pc)={vdd - 1.35}
.nodeset v(xdut.ng)=0.55 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.5
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body. 1 TOhm from
* every net to ground, because at 125 C the slow ramp on the cascoded
* extraction stopped with a time step too small on a fragment of vss.
.option method=gear klu gminsteps=3 rshunt=1e12

* ------------------------------------------------------------------------------
* Select sequence
* ------------------------------------------------------------------------------
* Codes sel1 sel0 from the settled start: 10, then 01, 00, 10, 00, 01, 10, a
* change every 250 us from 20 us on. Both bits move together at 10 to 01 and
* 01 to 10, where the decoder passes through 11 or 00 on the way.

Ven   en   0 {vdd}
Vsel1 sel1 0 pwl(0 {vdd}
+ 20u {vdd} {20u + edge} 0
+ 520u 0 {520u + edge} {vdd}
+ 770u {vdd} {770u + edge} 0
+ 1270u 0 {1270u + edge} {vdd})
Vsel0 sel0 0 pwl(0 0
+ 20u 0 {20u + edge} {vdd}
+ 270u {vdd} {270u + edge} 0
+ 1020u 0 {1020u + edge} {vdd}
+ 1270u {vdd} {1270u + edge} 0)

.tran 0.5u 1520u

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
meas tran low_settled find v(vref_0p2) at=19u
meas tran mid_settled find v(vref_1p0) at=19u
meas tran top_settled find v(vref_2p0) at=19u
meas tran supply find v(vdd) at=19u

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
  let changes = vector(6) * 250u + 20u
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
