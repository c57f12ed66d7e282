* line.sp          line regulation of the ref3tap taps

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
* The supply powers up to 2.5 V in 10 us and holds it to 1 ms, rises to
* 5.5 V in 15 ms, holds 1 ms, falls back to 2.5 V in 15 ms and holds 1 ms:
* 0.2 V a millisecond, so every point is reached from the one before it on
* the working branch. At 0.1 V a millisecond the run took twice as long. The run starts with every net at 0 V (uic), which is
* exact with the supply at 0 V and needs no operating point. The bench sets
* no nodesets, because ngspice takes them as the start of a uic run. The
* power-up opens with a step to 0.3 V in 1 ns, below the threshold of every
* device, as the start-up bench's does, because at 125 C ngspice crawls
* while the supply is under 0.3 V.
*
* A DC sweep of the cascoded circuit needed gmin stepping at every supply
* above 3.2 V, about 7 s a point on the extraction, and Newton steps from
* the nodesets could overflow a power in the kit's resistor body, an error
* that voids the run.

.param vdd=3.3
Vsupply vdd 0 pwl(0 0 1n 0.3 10u 2.5 1m 2.5 16m 5.5 17m 5.5 32m 2.5 33m 2.5)
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* KLU, Gear and three spice3 gmin steps for the first operating point. The
* dynamic gmin stepping of ngspice can overflow the resistor body.
* 1 TOhm from every net to ground keeps each power-up on its branch: with
* 10 TOhm or 1 POhm, runs of the upset bench at sf, -40 C stopped with a
* time step too small or ran off to hundreds of kilovolts on the resistor
* bodies, and with 1 TOhm 75 power-up runs on the extraction did neither.
* Its leakage from the nodes of the ladder moves the taps by about 0.15 %
* (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to
* 0.130 %/V at tt, a bias against the design.
* trtol = 1 (ngspice's default is 7) holds the truncation error of each step
* tighter. With the default, one extraction stopped at tt, -40 C with a time
* step too small 49 us into this run, an ngspice error that voids the run
* whatever the retries give; with trtol = 1 the deck ran clean in about a
* quarter more time (runs by hand of its deck). The other power-up benches
* keep the default, to hold CI within its hour: trtol = 1 made the start-up
* runs about 1.7 times as long.
.option klu method=gear gminsteps=3 rshunt=1e12 trtol=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each tap is read at the 31 supplies from 2.5 V to 5.5 V on both ramps, and
* the mean of the two readings is its value there, so the lag of the slow
* nets cancels. At 2.5 V the readings are the ends of the first and the last
* hold, and at 5.5 V the end of the middle hold, where every net has settled. reg_pct_per_v is (Vmax - Vmin) / (Vmean x 3.0 V) of vref_1p0;
* reg_0p2_pct_per_v and reg_2p0_pct_per_v are the same for the other taps.
* headroom_pct is 100 x |V(2.5 V) - V(3.3 V)| / V(3.3 V) of vref_2p0.
*
* Every reading on both ramps is checked as the dcop bench checks its one
* point, and a reading that fails prints every figure as failed.
*
* A run with any probed net or tap more than 0.1 V outside the rails at any
* sample from the first hold on has left the physical solution (the kit's
* resistor body admits such states: r1t ran to 4.3 kV at sf, -40 C, 5.5 V
* in a run of the upset bench, with the taps still ordered), and is run
* again, four runs at most.
* Each run after the first halves the largest step, and the second also
* cuts reltol from 1e-3 to 1e-4, so that each new run takes another path
* and a more accurate one. attempts prints how
* many were needed. A run inside the rails is judged, never run again.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one.

let points   = 31
let attempts = 0
let physical = 0
let largest  = 50u
let lows     = vector(31) * 0
let mids     = vector(31) * 0
let tops     = vector(31) * 0
let alive    = 0
let bad      = 0
let index    = 0
let up       = 0
let down     = 0
let shown    = 0

* ------------------------------------------------------------------------------
* Ramps and check
* ------------------------------------------------------------------------------
* The run is put on a 100 us grid, so the reading at supply 2.5 + 0.1 k lies
* at sample 10 + 5 k of the rising ramp and 170 + 5 (30 - k) of the
* falling one. Every test is written so that a missing net reads as false,
* and without a division, which fails on a dead tap.

while attempts < 4 & physical = 0
  tran 100u 33m 0 $&largest uic
  let attempts = attempts + 1
  linearize
  let vlow   = v(vref_0p2)
  let vmid   = v(vref_1p0)
  let vtop   = v(vref_2p0)
  let vsup   = v(vdd)
  let inside = vsup + 0.1
  let checked = 0
  let order  = (vmid ge 0.5) and (vlow ge 0) and (vlow le vmid) and (vmid le vtop) and (vtop le vsup)
  let ratio  = (abs(vmid - 0.5 * vtop) le 0.025 * vtop) and (abs(vlow - 0.1 * vtop) le 0.005 * vtop)
  let rails  = (v(xdut.pb) ge -0.1) and (v(xdut.pb) le inside) and (v(xdut.ng) ge -0.1) and (v(xdut.ng) le inside)
  let rails  = rails and (v(xdut.pc) ge -0.1) and (v(xdut.pc) le inside) and (v(xdut.n6) ge -0.1) and (v(xdut.n6) le inside)
  let rails  = rails and (v(xdut.pbc) ge -0.1) and (v(xdut.pbc) le inside) and (v(xdut.pcc) ge -0.1) and (v(xdut.pcc) le inside)
  let rails  = rails and (v(xdut.ngc) ge -0.1) and (v(xdut.ngc) le inside) and (v(xdut.z) ge -0.1) and (v(xdut.z) le inside)
  let rails  = rails and (v(xdut.r1t) ge -0.1) and (v(xdut.r1t) le inside) and (v(xdut.r2t) ge -0.1) and (v(xdut.r2t) le inside)
  let rails  = rails and (vlow ge -0.1) and (vlow le inside) and (vmid ge -0.1) and (vmid le inside) and (vtop ge -0.1) and (vtop le inside)
  let rails  = rails or (time lt 1m)
  let checked = order and ratio and rails
  if vecmin(rails) > 0
    let physical = 1
  else
    echo "line: attempt $&attempts left the rails"
    let largest = largest / 2
    if attempts = 1
      option reltol=1e-4
    end
  end
end
echo "attempts = $&attempts"
if length(checked) < 331 | physical = 0
  let bad = 1
end
while index < points & bad = 0
  let up   = 10 + 5 * index
  let down = 170 + 5 * (30 - index)
  if index = 0
    let down = 330
  end
  if index = 30
    let up = 170
  end
  if checked[up] < 1 | checked[down] < 1
    let bad = 1
    let shown = index + 1
    echo "reading at $&shown of 31 failed its check"
  else
    let lows[index] = (vlow[up] + vlow[down]) / 2
    let mids[index] = (vmid[up] + vmid[down]) / 2
    let tops[index] = (vtop[up] + vtop[down]) / 2
  end
  let index = index + 1
end
if bad = 0
  let alive = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if alive > 0
  let reg_pct_per_v     = (vecmax(mids) - vecmin(mids)) / (mean(mids) * 3.0) * 100
  let reg_0p2_pct_per_v = (vecmax(lows) - vecmin(lows)) / (mean(lows) * 3.0) * 100
  let reg_2p0_pct_per_v = (vecmax(tops) - vecmin(tops)) / (mean(tops) * 3.0) * 100
  let headroom_pct      = abs(tops[0] - tops[8]) / tops[8] * 100
  let v1p0_min          = vecmin(mids)
  let v1p0_max          = vecmax(mids)
  echo "reg_pct_per_v = $&reg_pct_per_v"
  echo "reg_0p2_pct_per_v = $&reg_0p2_pct_per_v"
  echo "reg_2p0_pct_per_v = $&reg_2p0_pct_per_v"
  echo "headroom_pct = $&headroom_pct"
  echo "v1p0_min = $&v1p0_min"
  echo "v1p0_max = $&v1p0_max"
else
  echo "reg_pct_per_v = failed"
  echo "reg_0p2_pct_per_v = failed"
  echo "reg_2p0_pct_per_v = failed"
  echo "headroom_pct = failed"
  echo "v1p0_min = failed"
  echo "v1p0_max = failed"
end
.endc

.end
