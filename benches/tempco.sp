* tempco.sp          temperature coefficient of the ref3tap taps

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
Vsupply vdd 0 {vdd}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Same start as the dcop bench. The sweep carries each solution on to the
* next temperature, so only its first point starts from these nodesets.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={vdd - 1.15} v(xdut.pbc)={vdd - 1.3} v(xdut.pc)={vdd - 1.2} v(xdut.pcc)={vdd - 1.4}
.nodeset v(xdut.ng)=0.62 v(xdut.ngc)=0.87 v(xdut.r1t)=0.054 v(xdut.r2t)=0.63 v(xdut.n6)=1.68
.nodeset v(xdut.x3)=0.15 v(xdut.x4)=0.2 v(xdut.z)={min(vdd, 2.9)}
.nodeset v(xdut.x8)={min(vdd, 2.9) - 1.3} v(xdut.y4)={min(vdd, 2.9) - 1.3}

* Held start of a second solve. The control block sets these to the stored
* voltages of a good point and reloads the circuit. Only a transient reads
* initial conditions, so the sweep does not see them.
.param hold0=0 hold1=0  hold2=0  hold3=0  hold4=0  hold5=0  hold6=0  hold7=0  hold8=0
.param hold9=0 hold10=0 hold11=0 hold12=0 hold13=0 hold14=0 hold15=0 hold16=0
.ic v(vref_0p2)={hold0} v(vref_1p0)={hold1} v(vref_2p0)={hold2}
.ic v(xdut.pb)={hold3}  v(xdut.pbc)={hold4} v(xdut.pc)={hold5}   v(xdut.pcc)={hold6}
.ic v(xdut.ng)={hold7}  v(xdut.ngc)={hold8} v(xdut.r1t)={hold9}  v(xdut.r2t)={hold10}
.ic v(xdut.n6)={hold11} v(xdut.x3)={hold12} v(xdut.x4)={hold13}  v(xdut.z)={hold14}
.ic v(xdut.x8)={hold15} v(xdut.y4)={hold16}

* KLU and Gear. Newton from each point's neighbour, and three spice3 gmin
* steps where it fails: the dynamic gmin stepping of ngspice, and noopiter,
* which sends every point through it, can overflow a power in the kit's
* resistor body, an error that voids the run.
* 1 POhm from every net to ground keeps the matrix from going singular
* where a resistor body's inner nodes float; without a shunt a Newton step
* overflowed the body at ss_rhigh on the extraction. 1 TOhm, which the
* power-up benches take, moved vref_1p0 by 1.4 mV at tt by its leakage from
* the many nodes of the ladder; 1 POhm moves it by microvolts.
.option klu method=gear gminsteps=3 rshunt=1e15

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* tc_ppm is the box method on vref_1p0, (Vmax - Vmin) / (Vmean x 165 C), over
* 34 points from -40 C to 125 C; tc_0p2_ppm and tc_2p0_ppm are the same for
* the other taps.
*
* Each point is checked as the dcop bench checks its one point. A point that
* fails is solved again by a transient at its temperature from its good
* neighbour. The 17 stored nets of the neighbour are held at their stored
* voltages for the operating point of the transient, where each must lie
* within 0.2 mV of its stored value, and released for 300 us. The end must
* pass the point check, with every tap within 10 ppm of its value at 250 us.
* Where no point of the sweep is good, the first is solved as the dcop bench
* solves its point. A point that is not found prints every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one. keep holds one row of the stored nets for
* each temperature, in the order of the .ic lines.

set nets = ( vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.r1t xdut.r2t xdut.n6 xdut.x3 xdut.x4 xdut.z xdut.x8 xdut.y4 )
let points    = 34
let width     = 17
let first     = -40
let step      = 5
let lows      = vector(34) * 0
let mids      = vector(34) * 0
let tops      = vector(34) * 0
let good      = vector(34) * 0
let keep      = vector(578) * 0
let found     = 0
let alive     = 0
let anchor    = -1
let index     = 0
let column    = 0
let stored    = 0
let cursor    = 0
let direction = 0
let source    = 0
let value     = 0
let held      = 0
let same      = 0
let pgood     = 0
let last      = 0
let late      = 0
let from      = 0
let to        = 0

* ------------------------------------------------------------------------------
* Sweep and check
* ------------------------------------------------------------------------------
* Every test is written so that a missing net reads as false.

dc temp -40 125 5
let vlow   = v(vref_0p2)
let vmid   = v(vref_1p0)
let vtop   = v(vref_2p0)
let vsup   = v(vdd)
let inside = vsup + 0.1
let order  = (vmid ge 0.5) and (vlow ge 0) and (vlow le vmid) and (vmid le vtop) and (vtop le vsup)
let ratio  = (abs(vmid / (0.5 * vtop) - 1) le 0.05) and (abs(vlow / (0.1 * vtop) - 1) le 0.05)
let rails  = (v(xdut.pb) ge -0.1) and (v(xdut.pb) le inside) and (v(xdut.ng) ge -0.1) and (v(xdut.ng) le inside)
let rails  = rails and (v(xdut.pc) ge -0.1) and (v(xdut.pc) le inside) and (v(xdut.n6) ge -0.1) and (v(xdut.n6) le inside)
let rails  = rails and (v(xdut.pbc) ge -0.1) and (v(xdut.pbc) le inside) and (v(xdut.pcc) ge -0.1) and (v(xdut.pcc) le inside)
let rails  = rails and (v(xdut.ngc) ge -0.1) and (v(xdut.ngc) le inside) and (v(xdut.z) ge -0.1) and (v(xdut.z) le inside)
let rails  = rails and (v(xdut.r1t) ge -0.1) and (v(xdut.r2t) ge -0.1)
let feeds   = -i(Vsupply) gt 0
let checked = order and ratio and rails and feeds
if length(checked) = points
  let lows  = vlow
  let mids  = vmid
  let tops  = vtop
  let good  = checked
  let alive = 1
end

* stored nets
let column = 0
foreach net $nets
  let wave = 0
  let wave = v($net)
  if length(wave) = points
    let index = 0
    while index < points
      let keep[index * width + column] = wave[index]
      let index = index + 1
    end
    let stored = stored + 1
  end
  let column = column + 1
end
if stored < width
  let alive = 0
end

* ------------------------------------------------------------------------------
* First good point
* ------------------------------------------------------------------------------

if alive > 0
  if vecmax(good) < 1
    option temp = -40
    optran 0 0 0 1u 200u 20u
    op
    let plow = v(vref_0p2)
    let pmid = v(vref_1p0)
    let ptop = v(vref_2p0)
    let psup = v(vdd)
    let pin  = psup + 0.1
    if pmid >= 0.5 & plow >= 0 & plow <= pmid & pmid <= ptop & ptop <= psup
      if abs(pmid / (0.5 * ptop) - 1) <= 0.05 & abs(plow / (0.1 * ptop) - 1) <= 0.05
        if v(xdut.pb) >= -0.1 & v(xdut.pb) <= pin & v(xdut.ng) >= -0.1 & v(xdut.ng) <= pin
          if v(xdut.pc) >= -0.1 & v(xdut.pc) <= pin & v(xdut.n6) >= -0.1 & v(xdut.n6) <= pin
            if v(xdut.pbc) >= -0.1 & v(xdut.pbc) <= pin & v(xdut.pcc) >= -0.1 & v(xdut.pcc) <= pin
              if v(xdut.ngc) >= -0.1 & v(xdut.ngc) <= pin & v(xdut.z) >= -0.1 & v(xdut.z) <= pin
                if v(xdut.r1t) >= -0.1 & v(xdut.r2t) >= -0.1 & -i(Vsupply) > 0
                  let lows[0] = plow
                  let mids[0] = pmid
                  let tops[0] = ptop
                  let good[0] = 1
                  let found   = found + 1
                end
              end
            end
          end
        end
      end
    end
    if good[0] > 0
      let column = 0
      foreach net $nets
        let keep[column] = v($net)
        let column = column + 1
      end
    end
  end
  let index = 0
  while index < points
    if good[index] > 0
      let anchor = index
      break
    end
    let index = index + 1
  end
  if anchor < 0
    echo "no good point at any temperature"
    let alive = 0
  end
end

* ------------------------------------------------------------------------------
* Second solve of failed points
* ------------------------------------------------------------------------------
* The cursor walks up from the first good point to 125 C and then down from it
* to -40 C, so that the neighbour it starts from is always good.

let cursor    = anchor + 1
let direction = 1
while alive > 0 & direction ne 0
  if cursor >= points
    let direction = -1
    let cursor    = anchor - 1
  end
  if cursor < 0
    let direction = 0
  end
  if direction ne 0
    if good[cursor] < 1
      let source = cursor - direction

      * held start
      let column = 0
      foreach net $nets
        let value = keep[source * width + column]
        alterparam hold$&column = $&value
        let column = column + 1
      end
      let from = first + step * source
      let to   = first + step * cursor
      reset
      option temp = $&to
      tran 0.5u 300u 0 1u

      * start against the stored point
      let last   = length(time) - 1
      let marks  = vector(length(time))
      let late   = vecmin(marks + 1e9 * (time lt 250u))
      let same   = 0
      let column = 0
      foreach net $nets
        let held = 1e9
        let held = v($net)[0]
        if abs(held - keep[source * width + column]) <= 2e-4
          let same = same + 1
        end
        let column = column + 1
      end

      * end of the run
      let pgood = 0
      let plow  = v(vref_0p2)[last]
      let pmid  = v(vref_1p0)[last]
      let ptop  = v(vref_2p0)[last]
      let psup  = v(vdd)[last]
      let pin   = psup + 0.1
      if same = width & time[last] >= 299u
        if pmid >= 0.5 & plow >= 0 & plow <= pmid & pmid <= ptop & ptop <= psup
          if abs(pmid / (0.5 * ptop) - 1) <= 0.05 & abs(plow / (0.1 * ptop) - 1) <= 0.05
            if v(xdut.pb)[last] >= -0.1 & v(xdut.pb)[last] <= pin & v(xdut.ng)[last] >= -0.1 & v(xdut.ng)[last] <= pin
              if v(xdut.pc)[last] >= -0.1 & v(xdut.pc)[last] <= pin & v(xdut.n6)[last] >= -0.1 & v(xdut.n6)[last] <= pin
                if v(xdut.pbc)[last] >= -0.1 & v(xdut.pbc)[last] <= pin & v(xdut.pcc)[last] >= -0.1 & v(xdut.pcc)[last] <= pin
                  if v(xdut.ngc)[last] >= -0.1 & v(xdut.ngc)[last] <= pin & v(xdut.z)[last] >= -0.1 & v(xdut.z)[last] <= pin
                    if v(xdut.r1t)[last] >= -0.1 & v(xdut.r2t)[last] >= -0.1 & -i(Vsupply)[last] > 0
                      let pgood = 1
                    end
                  end
                end
              end
            end
          end
        end
      end
      if abs(v(vref_0p2)[late] / plow - 1) > 1e-5 | abs(v(vref_1p0)[late] / pmid - 1) > 1e-5 | abs(v(vref_2p0)[late] / ptop - 1) > 1e-5
        let pgood = 0
      end

      if pgood > 0
        let lows[cursor] = plow
        let mids[cursor] = pmid
        let tops[cursor] = ptop
        let good[cursor] = 1
        let found        = found + 1
        let column = 0
        foreach net $nets
          let keep[cursor * width + column] = v($net)[last]
          let column = column + 1
        end
      else
        if same < width
          echo "second solve at $&to C: the start is not the point stored at $&from C"
        else
          echo "second solve at $&to C: not found from $&from C"
        end
        let alive = 0
      end
    end
    let cursor = cursor + direction
  end
end

* ------------------------------------------------------------------------------
* Box method
* ------------------------------------------------------------------------------

if alive > 0
  let tc_ppm     = (vecmax(mids) - vecmin(mids)) / (mean(mids) * 165) * 1e6
  let tc_0p2_ppm = (vecmax(lows) - vecmin(lows)) / (mean(lows) * 165) * 1e6
  let tc_2p0_ppm = (vecmax(tops) - vecmin(tops)) / (mean(tops) * 165) * 1e6
  let v1p0_min   = vecmin(mids)
  let v1p0_max   = vecmax(mids)
  echo "tc_ppm = $&tc_ppm"
  echo "tc_0p2_ppm = $&tc_0p2_ppm"
  echo "tc_2p0_ppm = $&tc_2p0_ppm"
  echo "v1p0_min = $&v1p0_min"
  echo "v1p0_max = $&v1p0_max"
  echo "points_solved_again = $&found"
else
  echo "tc_ppm = failed"
  echo "tc_0p2_ppm = failed"
  echo "tc_2p0_ppm = failed"
end
.endc

.end
