* upset.sp          recovery of ref3tap from supply drop-outs and a fast step

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
* Each case holds its start for 10 us, leaves wave_from in 1 us for wave_low,
* stays there for 10 us and goes to wave_to in 1 us, so every disturbance
* ends at 22 us. The run goes on for 1 ms past it. The control block sets
* supply for the operating points at 2.5 V and 5.5 V, and at 0 the rail is
* {vdd}.

.param vdd=3.3
.param supply=0
.param row_vdd={vdd}
.param rail={supply > 0 ? supply : row_vdd}
.param wave_from={rail} wave_low={rail} wave_to={rail}
Vsupply vdd 0 dc {rail} pwl(0 {wave_from} 10u {wave_from} 11u {wave_low} 21u {wave_low} 22u {wave_to})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Same start as the dcop bench, at the supply of each operating point.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={rail - 1.15} v(xdut.pbc)={rail - 1.3} v(xdut.pc)={rail - 1.2} v(xdut.pcc)={rail - 1.4}
.nodeset v(xdut.ng)=0.62 v(xdut.ngc)=0.87 v(xdut.r1t)=0.054 v(xdut.r2t)=0.63 v(xdut.n6)=1.68
.nodeset v(xdut.x3)=0.15 v(xdut.x4)=0.2 v(xdut.z)={min(rail, 2.9)}
.nodeset v(xdut.x8)={min(rail, 2.9) - 1.3} v(xdut.y4)={min(rail, 2.9) - 1.3}

* Held start of each case. The control block sets these to the stored
* voltages of its checked operating point and reloads the circuit.
.param hold0=0 hold1=0  hold2=0  hold3=0  hold4=0  hold5=0  hold6=0  hold7=0  hold8=0
.param hold9=0 hold10=0 hold11=0 hold12=0 hold13=0 hold14=0 hold15=0 hold16=0
.ic v(vref_0p2)={hold0} v(vref_1p0)={hold1} v(vref_2p0)={hold2}
.ic v(xdut.pb)={hold3}  v(xdut.pbc)={hold4} v(xdut.pc)={hold5}   v(xdut.pcc)={hold6}
.ic v(xdut.ng)={hold7}  v(xdut.ngc)={hold8} v(xdut.r1t)={hold9}  v(xdut.r2t)={hold10}
.ic v(xdut.n6)={hold11} v(xdut.x3)={hold12} v(xdut.x4)={hold13}  v(xdut.z)={hold14}
.ic v(xdut.x8)={hold15} v(xdut.y4)={hold16}

* Gear, because the trapezoidal rule rings from step to step on the stiff
* nets of the extracted ladder. KLU, because Sparse is several times slower
* on the extraction.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body. 1 TOhm from
* every net to ground, because at 125 C the slow ramp on the cascoded
* extraction stopped with a time step too small on a fragment of vss.
.option klu method=gear gminsteps=3 rshunt=1e12

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Three cases, each from a checked operating point:
*   dropout   {vdd} to 0 V for 10 us and back
*   brownout  {vdd} to 1.0 V for 10 us and back
*   step      2.5 V to 5.5 V in 1 us
* Each tap is judged against a checked operating point at the case's final
* supply ({vdd}, {vdd} and 5.5 V), never against the end of the same run.
*
* upset_dead is 1 where any tap at the end of any case lies more than 1 % from
* that operating point or more than 10 % from its target (0.2, 1.0 and
* 2.0 V), else 0. upset_settle_us is the latest time, counted from the end of
* the disturbance, from which every tap of every case stays within 1 % of the
* operating point, interpolated between samples. A tap outside its band at the
* end of the run gives the run length of 1000 us. upset_dropout_us,
* upset_brownout_us and upset_step_us give the same for each case.
*
* An operating point is checked as in the dcop bench and solved a second time
* from a transient power-up where it fails. The held start of a case must
* leave every stored net within 0.2 mV of its operating point at 10 us. A
* point that fails twice, a start that is not its operating point or a run
* that stops early prints every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one. keep holds one row of the stored nets for
* each operating point ({vdd}, 2.5 V and 5.5 V), in the order of the .ic
* lines.

set nets = ( vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.r1t xdut.r2t xdut.n6 xdut.x3 xdut.x4 xdut.z xdut.x8 xdut.y4 )
let width      = 17
let keep       = vector(51) * 0
let supplies   = vector(3) * 0
let targets    = vector(3)
let targets[0] = 0.2
let targets[1] = 1.0
let targets[2] = 2.0
let settles    = vector(3) * 0
let alive      = 1
let dead       = 0
let row        = 0
let attempt    = 0
let found      = 0
let column     = 0
let stored     = 0
let case       = 0
let start      = 0
let final      = 0
let value      = 0
let held       = 0
let same       = 0
let last       = 0
let hold       = 0
let tap        = 0
let settle     = 0
let worst      = 0

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------
* Every test is written so that a missing net reads as false.

while row < 3 & alive > 0
  if row = 1
    alterparam supply = 2.5
    reset
  end
  if row = 2
    alterparam supply = 5.5
    reset
  end
  let attempt = 0
  let found   = 0
  while attempt < 2
    if attempt = 1
      optran 0 0 0 1u 200u 20u
    end
    op
    let vlow   = v(vref_0p2)
    let vmid   = v(vref_1p0)
    let vtop   = v(vref_2p0)
    let vsup   = v(vdd)
    let inside = vsup + 0.1
    if vmid >= 0.5 & vlow >= 0 & vlow <= vmid & vmid <= vtop & vtop <= vsup
      if abs(vmid / (0.5 * vtop) - 1) <= 0.05 & abs(vlow / (0.1 * vtop) - 1) <= 0.05
        if v(xdut.pb) >= -0.1 & v(xdut.pb) <= inside & v(xdut.ng) >= -0.1 & v(xdut.ng) <= inside
          if v(xdut.pc) >= -0.1 & v(xdut.pc) <= inside & v(xdut.n6) >= -0.1 & v(xdut.n6) <= inside
            if v(xdut.pbc) >= -0.1 & v(xdut.pbc) <= inside & v(xdut.pcc) >= -0.1 & v(xdut.pcc) <= inside
              if v(xdut.ngc) >= -0.1 & v(xdut.ngc) <= inside & v(xdut.z) >= -0.1 & v(xdut.z) <= inside
                if v(xdut.r1t) >= -0.1 & v(xdut.r2t) >= -0.1
                  let found = 1
                end
              end
            end
          end
        end
      end
    end
    if found > 0
      break
    end
    let attempt = attempt + 1
  end

  * stored nets
  let stored = 0
  if found > 0
    let supplies[row] = vsup
    let column = 0
    foreach net $nets
      let value = 1e9
      let value = v($net)
      if value < 1e9
        let keep[row * width + column] = value
        let stored = stored + 1
      end
      let column = column + 1
    end
  end
  if stored < width
    echo "no checked operating point at row $&row"
    let alive = 0
  end
  let row = row + 1
end

* ------------------------------------------------------------------------------
* Disturbances
* ------------------------------------------------------------------------------

while case < 3 & alive > 0
  if case = 0
    let start = 0
    let final = 0
    alterparam supply = 0
    alterparam wave_low = 0
  end
  if case = 1
    let start = 0
    let final = 0
    alterparam supply = 0
    alterparam wave_low = 1.0
  end
  if case = 2
    let start = 1
    let final = 2
    alterparam supply = 2.5
    alterparam wave_low = 2.5
  end
  let value = supplies[start]
  alterparam wave_from = $&value
  let value = supplies[final]
  alterparam wave_to = $&value

  * held start
  let column = 0
  foreach net $nets
    let value = keep[start * width + column]
    alterparam hold$&column = $&value
    let column = column + 1
  end
  reset
  tran 0.1u 1022u 0 0.5u

  * start against the operating point
  let last   = length(time) - 1
  let marks  = vector(length(time))
  let hold   = vecmin(marks + 1e9 * (time lt 10u))
  let same   = 0
  let column = 0
  foreach net $nets
    let held = 1e9
    let held = v($net)[hold]
    if abs(held - keep[start * width + column]) <= 2e-4
      let same = same + 1
    end
    let column = column + 1
  end
  if same < width | time[last] < 1021u
    echo "case $&case does not start at its operating point or stops early"
    let alive = 0
  end

  * end and settling of each tap
  let tap    = 0
  let worst  = 0
  while tap < 3 & alive > 0
    if tap = 0
      let wave = v(vref_0p2)
    end
    if tap = 1
      let wave = v(vref_1p0)
    end
    if tap = 2
      let wave = v(vref_2p0)
    end
    let value = keep[final * width + tap]
    if abs(wave[last] / value - 1) > 0.01 | abs(wave[last] / targets[tap] - 1) > 0.1
      let dead = 1
    end
    let deviation = abs(wave / value - 1)
    let off       = (deviation gt 0.01) and (time gt 22u)
    let index     = vecmax(off * marks)
    let settle    = 0
    if index >= last
      let settle = 1000
    end
    if index > 0 & index < last
      let before = deviation[index]
      let after  = deviation[index + 1]
      let cross  = time[index] + (time[index + 1] - time[index]) * (before - 0.01) / (before - after)
      let settle = (cross - 22u) * 1e6
    end
    if settle > worst
      let worst = settle
    end
    let tap = tap + 1
  end
  let settles[case] = worst
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if alive > 0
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
end
.endc

.end
