* mux_ron.sp          on-resistance of the selected tapmux3 gate

* ------------------------------------------------------------------------------
* Supply and cells
* ------------------------------------------------------------------------------

.param vdd=3.3
.param itest=0.1u
.csparam itest={itest}
Vsupply vdd 0 {vdd}

* one copy for each selected input
*                 vdd vss in0     in1     in2     sel0 sel1 en  out
Xselect_in0       vdd 0   sweep   tap_1p0 tap_2p0 0    0    vdd out_in0 tapmux3
Xselect_in1       vdd 0   tap_0p2 sweep   tap_2p0 vdd  0    vdd out_in1 tapmux3
Xselect_in2       vdd 0   tap_0p2 tap_1p0 sweep   0    vdd  vdd out_in2 tapmux3

* selected and unselected inputs
Vsweep            sweep   0 0.2
Vtap_0p2          tap_0p2 0 0.2
Vtap_1p0          tap_1p0 0 1.0
Vtap_2p0          tap_2p0 0 2.0

* test current out of each out
Itest_in0         out_in0 0 {itest}
Itest_in1         out_in1 0 {itest}
Itest_in2         out_in2 0 {itest}

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
dc Vsweep 0.2 2.0 0.05

* ------------------------------------------------------------------------------
* On-state check
* ------------------------------------------------------------------------------
* The drop from the input to out is Ron times the test current. A drop that is
* not positive, or one above 500 kOhm times the test current, comes from an
* open or wrongly decoded gate and prints every figure as failed. So does a
* sweep that stops short of its 37 points. An out pin that reaches nothing
* solves near 0 V and fails the test at every input.

let points = 0
let points = length(v(sweep))
let vin = v(sweep)
let drop_in0 = vin - v(out_in0)
let drop_in1 = vin - v(out_in1)
let drop_in2 = vin - v(out_in2)
let drop_limit = 500e3 * itest
let alive = 0
if points = 37
  if vecmin(drop_in0) > 0 & vecmin(drop_in1) > 0 & vecmin(drop_in2) > 0
    if vecmax(drop_in0) <= drop_limit & vecmax(drop_in1) <= drop_limit & vecmax(drop_in2) <= drop_limit
      let alive = 1
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* On a tie the earlier input and the lower point are reported.

if alive > 0
  let ron_in0_kohm = vecmax(drop_in0) / itest / 1e3
  let ron_in1_kohm = vecmax(drop_in1) / itest / 1e3
  let ron_in2_kohm = vecmax(drop_in2) / itest / 1e3

  let ron_kohm = ron_in0_kohm
  let worst    = drop_in0
  if ron_in1_kohm > ron_kohm
    let ron_kohm = ron_in1_kohm
    let worst    = drop_in1
  end
  if ron_in2_kohm > ron_kohm
    let ron_kohm = ron_in2_kohm
    let worst    = drop_in2
  end

  let index = 0
  while worst[index] < vecmax(worst)
    let index = index + 1
  end
  let ron_vin = vin[index]

  echo "ron_kohm = $&ron_kohm"
  echo "ron_in0_kohm = $&ron_in0_kohm"
  echo "ron_in1_kohm = $&ron_in1_kohm"
  echo "ron_in2_kohm = $&ron_in2_kohm"
  echo "ron_vin = $&ron_vin"
else
  echo "ron_kohm = failed"
  echo "ron_in0_kohm = failed"
  echo "ron_in1_kohm = failed"
  echo "ron_in2_kohm = failed"
  echo "ron_vin = failed"
end
.endc

.end
