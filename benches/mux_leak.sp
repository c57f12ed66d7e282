* mux_leak.sp          leakage of the open tapmux3 gates into the taps

* ------------------------------------------------------------------------------
* Supply and cells
* ------------------------------------------------------------------------------

.param vdd=3.3
Vsupply vdd 0 {vdd}

* open by en low or by code 11, out at either end of the input range
*                 vdd vss in0             in1             in2             sel0 sel1 en  out
Xenlow_2p0        vdd 0   enlow_2p0_in0   enlow_2p0_in1   enlow_2p0_in2   0    0    0   out_2p0 tapmux3
Xenlow_0p2        vdd 0   enlow_0p2_in0   enlow_0p2_in1   enlow_0p2_in2   0    0    0   out_0p2 tapmux3
Xcode11_2p0       vdd 0   code11_2p0_in0  code11_2p0_in1  code11_2p0_in2  vdd  vdd  vdd out_2p0 tapmux3
Xcode11_0p2       vdd 0   code11_0p2_in0  code11_0p2_in1  code11_0p2_in2  vdd  vdd  vdd out_0p2 tapmux3

Vout_2p0          out_2p0 0 2.0
Vout_0p2          out_0p2 0 0.2

* taps of each open copy
Venlow_2p0_in0    enlow_2p0_in0  0 0.2
Venlow_2p0_in1    enlow_2p0_in1  0 1.0
Venlow_2p0_in2    enlow_2p0_in2  0 2.0
Venlow_0p2_in0    enlow_0p2_in0  0 0.2
Venlow_0p2_in1    enlow_0p2_in1  0 1.0
Venlow_0p2_in2    enlow_0p2_in2  0 2.0
Vcode11_2p0_in0   code11_2p0_in0 0 0.2
Vcode11_2p0_in1   code11_2p0_in1 0 1.0
Vcode11_2p0_in2   code11_2p0_in2 0 2.0
Vcode11_0p2_in0   code11_0p2_in0 0 0.2
Vcode11_0p2_in1   code11_0p2_in1 0 1.0
Vcode11_0p2_in2   code11_0p2_in2 0 2.0

* ------------------------------------------------------------------------------
* Live copies
* ------------------------------------------------------------------------------
* An open gate and an out pin that reaches nothing read alike as leakage. One
* copy for each input has its gate closed, with out at the far end from the
* tap, and must carry more than 1 uA through its out source.

*                 vdd vss in0     in1     in2     sel0 sel1 en  out
Xlive_in0         vdd 0   tap_0p2 tap_1p0 tap_2p0 0    0    vdd live_in0 tapmux3
Xlive_in1         vdd 0   tap_0p2 tap_1p0 tap_2p0 vdd  0    vdd live_in1 tapmux3
Xlive_in2         vdd 0   tap_0p2 tap_1p0 tap_2p0 0    vdd  vdd live_in2 tapmux3

Vtap_0p2          tap_0p2  0 0.2
Vtap_1p0          tap_1p0  0 1.0
Vtap_2p0          tap_2p0  0 2.0
Vlive_in0         live_in0 0 2.0
Vlive_in1         live_in1 0 2.0
Vlive_in2         live_in2 0 0.2

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
op

* ------------------------------------------------------------------------------
* Readings
* ------------------------------------------------------------------------------
* Each tap keeps -1 where its current cannot be read, as after a failed
* operating point, and then every figure prints failed.

let leak_in0 = unitvec(4) * -1
let leak_in1 = unitvec(4) * -1
let leak_in2 = unitvec(4) * -1

let leak_in0[0] = abs(i(Venlow_2p0_in0))
let leak_in0[1] = abs(i(Venlow_0p2_in0))
let leak_in0[2] = abs(i(Vcode11_2p0_in0))
let leak_in0[3] = abs(i(Vcode11_0p2_in0))

let leak_in1[0] = abs(i(Venlow_2p0_in1))
let leak_in1[1] = abs(i(Venlow_0p2_in1))
let leak_in1[2] = abs(i(Vcode11_2p0_in1))
let leak_in1[3] = abs(i(Vcode11_0p2_in1))

let leak_in2[0] = abs(i(Venlow_2p0_in2))
let leak_in2[1] = abs(i(Venlow_0p2_in2))
let leak_in2[2] = abs(i(Vcode11_2p0_in2))
let leak_in2[3] = abs(i(Vcode11_0p2_in2))

let alive = 0
if abs(i(Vlive_in0)) > 1e-6 & abs(i(Vlive_in1)) > 1e-6 & abs(i(Vlive_in2)) > 1e-6
  if vecmin(leak_in0) >= 0 & vecmin(leak_in1) >= 0 & vecmin(leak_in2) >= 0
    let alive = 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if alive > 0
  let ileak_in0_na = vecmax(leak_in0) * 1e9
  let ileak_in1_na = vecmax(leak_in1) * 1e9
  let ileak_in2_na = vecmax(leak_in2) * 1e9

  let ileak_na = ileak_in0_na
  if ileak_in1_na > ileak_na
    let ileak_na = ileak_in1_na
  end
  if ileak_in2_na > ileak_na
    let ileak_na = ileak_in2_na
  end

  echo "ileak_na = $&ileak_na"
  echo "ileak_in0_na = $&ileak_in0_na"
  echo "ileak_in1_na = $&ileak_in1_na"
  echo "ileak_in2_na = $&ileak_in2_na"
else
  echo "ileak_na = failed"
  echo "ileak_in0_na = failed"
  echo "ileak_in1_na = failed"
  echo "ileak_in2_na = failed"
end
.endc

.end
