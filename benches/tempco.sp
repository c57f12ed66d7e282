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
.nodeset v(xdut.pb)={vdd - 1.3} v(xdut.pc)={vdd - 1.35}
.nodeset v(xdut.ng)=0.55 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.5
* KLU solves the large extracted netlists several times faster than Sparse.
.option noopiter klu

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* tc_ppm is the box method on vref_1p0, (Vmax - Vmin) / (Vmean x 165 C), over
* 34 points from -40 C to 125 C; tc_0p2_ppm and tc_2p0_ppm are the same for
* the other taps. Each point is checked as the dcop bench checks its one
* point. A point that fails is solved again from a transient power-up at its
* temperature, and a point that fails again prints every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one.

let points  = 34
let first   = -40
let step    = 5
let lows    = vector(34) * 0
let mids    = vector(34) * 0
let tops    = vector(34) * 0
let good    = vector(34) * 0
let tried   = 0
let found   = 0
let alive   = 0
let index   = 0

* ------------------------------------------------------------------------------
* Sweep and check
* ------------------------------------------------------------------------------
* Every test is written so that a missing net reads as false.

dc temp -40 125 5
set sweep = $curplot
let vlow   = v(vref_0p2)
let vmid   = v(vref_1p0)
let vtop   = v(vref_2p0)
let vsup   = v(vdd)
let inside = vsup + 0.1
let order  = (vmid ge 0.5) and (vlow ge 0) and (vlow le vmid) and (vmid le vtop) and (vtop le vsup)
let ratio  = (abs(vmid / (0.5 * vtop) - 1) le 0.05) and (abs(vlow / (0.1 * vtop) - 1) le 0.05)
let rails  = (v(xdut.pb) ge -0.1) and (v(xdut.pb) le inside) and (v(xdut.ng) ge -0.1) and (v(xdut.ng) le inside)
let rails  = rails and (v(xdut.pc) ge -0.1) and (v(xdut.pc) le inside) and (v(xdut.n6) ge -0.1) and (v(xdut.n6) le inside)
let rails  = rails and (v(xdut.r1t) ge -0.1) and (v(xdut.r2t) ge -0.1)
let checked = order and ratio and rails
if length(checked) = points
  let lows  = vlow
  let mids  = vmid
  let tops  = vtop
  let good  = checked
  let alive = 1
end

* ------------------------------------------------------------------------------
* Second solve of failed points
* ------------------------------------------------------------------------------

if alive > 0
  while index < points
    if good[index] < 1
      let tried = tried + 1
      let celsius = first + step * index
      option temp = $&celsius
      optran 0 0 0 1u 200u 20u
      op
      let plow  = v(vref_0p2)
      let pmid  = v(vref_1p0)
      let ptop  = v(vref_2p0)
      let psup  = v(vdd)
      let pin   = psup + 0.1
      let pgood = 0
      if pmid >= 0.5 & plow >= 0 & plow <= pmid & pmid <= ptop & ptop <= psup
        if abs(pmid / (0.5 * ptop) - 1) <= 0.05 & abs(plow / (0.1 * ptop) - 1) <= 0.05
          if v(xdut.pb) >= -0.1 & v(xdut.pb) <= pin & v(xdut.ng) >= -0.1 & v(xdut.ng) <= pin
            if v(xdut.pc) >= -0.1 & v(xdut.pc) <= pin & v(xdut.n6) >= -0.1 & v(xdut.n6) <= pin
              if v(xdut.r1t) >= -0.1 & v(xdut.r2t) >= -0.1
                let pgood = 1
              end
            end
          end
        end
      end
      if pgood > 0
        let lows[index] = plow
        let mids[index] = pmid
        let tops[index] = ptop
        let good[index] = 1
        let found = found + 1
      else
        let alive = 0
      end
    end
    let index = index + 1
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
