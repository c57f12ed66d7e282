* line.sp          line regulation of the ref3tap taps

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
Vsupply vdd 0 {vdd}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Same start as the dcop bench, with the nodesets of the lowest supply. The
* sweep carries each solution on to the next supply, so only its first point
* starts from them.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)=1.2 v(xdut.pc)=1.15
.nodeset v(xdut.ng)=0.55 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.5
* KLU solves the large extracted netlists several times faster than Sparse.
.option noopiter klu

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* reg_pct_per_v is (Vmax - Vmin) / (Vmean x 3.0 V) of vref_1p0 over 31 supplies
* from 2.5 V to 5.5 V; reg_0p2_pct_per_v and reg_2p0_pct_per_v are the same
* for the other taps. Each point is checked as the dcop bench checks its one
* point. A point that fails is solved again from a transient power-up at its
* supply, and a point that fails again prints every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

* ------------------------------------------------------------------------------
* Storage
* ------------------------------------------------------------------------------
* Made before the first analysis, so that they live in the constant plot and
* stay in reach of every later one.

let points  = 31
let first   = 2.5
let step    = 0.1
let lows    = vector(31) * 0
let mids    = vector(31) * 0
let tops    = vector(31) * 0
let good    = vector(31) * 0
let tried   = 0
let found   = 0
let alive   = 0
let index   = 0

* ------------------------------------------------------------------------------
* Sweep and check
* ------------------------------------------------------------------------------
* Every test is written so that a missing net reads as false.

dc Vsupply 2.5 5.5 0.1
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
      let supply = first + step * index
      alter Vsupply dc = $&supply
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
* Regulation
* ------------------------------------------------------------------------------

if alive > 0
  let reg_pct_per_v     = (vecmax(mids) - vecmin(mids)) / (mean(mids) * 3.0) * 100
  let reg_0p2_pct_per_v = (vecmax(lows) - vecmin(lows)) / (mean(lows) * 3.0) * 100
  let reg_2p0_pct_per_v = (vecmax(tops) - vecmin(tops)) / (mean(tops) * 3.0) * 100
  let v1p0_min          = vecmin(mids)
  let v1p0_max          = vecmax(mids)
  echo "reg_pct_per_v = $&reg_pct_per_v"
  echo "reg_0p2_pct_per_v = $&reg_0p2_pct_per_v"
  echo "reg_2p0_pct_per_v = $&reg_2p0_pct_per_v"
  echo "v1p0_min = $&v1p0_min"
  echo "v1p0_max = $&v1p0_max"
  echo "points_solved_again = $&found"
else
  echo "reg_pct_per_v = failed"
  echo "reg_0p2_pct_per_v = failed"
  echo "reg_2p0_pct_per_v = failed"
end
.endc

.end
