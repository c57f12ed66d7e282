* select_change.sp          taps of ref3tap after a select change onto 10 pF

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Run from the project's root with a .spiceinit that holds set ngbehavior=hsa
* and set num_threads=1 (SPICE_USERINIT_DIR), as sign-off does:
*   ngspice -b studies/select_change.sp
* The mux is not drawn yet, so two ideal switches stand in for it. The pin
* load of 10 pF sits on vref_2p0 until 300 us and moves to vref_1p0 then.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include netlist/ref3tap.spice

.param vdd=3.3
.temp 27
Vsupply vdd 0 pwl(0 0 10u {vdd})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* ------------------------------------------------------------------------------
* Stand-in mux and pin load
* ------------------------------------------------------------------------------

Vtop   select_top 0 pwl(0 1 300u 1 300.01u 0)
Vmid   select_mid 0 pwl(0 0 300.02u 0 300.03u 1)
Stop   out vref_2p0 select_top 0 switch
Smid   out vref_1p0 select_mid 0 switch
Cpin   out 0 10p
.model switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.tran 0.05u 500u

* ------------------------------------------------------------------------------
* Peaks and recovery
* ------------------------------------------------------------------------------
* Each tap is compared with its value just before the change. The recovery is
* the last time after the change at which any tap is more than 1 % off.

.control
run
meas tran low_before  find v(vref_0p2) at=299u
meas tran mid_before  find v(vref_1p0) at=299u
meas tran top_before  find v(vref_2p0) at=299u
meas tran low_peak max v(vref_0p2) from=300u to=500u
meas tran mid_peak max v(vref_1p0) from=300u to=500u
meas tran top_peak max v(vref_2p0) from=300u to=500u
let off_low = abs(v(vref_0p2) / low_before - 1) gt 0.01
let off_mid = abs(v(vref_1p0) / mid_before - 1) gt 0.01
let off_top = abs(v(vref_2p0) / top_before - 1) gt 0.01
let off = off_low or off_mid or off_top
let index = length(time) - 1
let last = 0
while index > 0
  if time[index] < 300u
    break
  end
  if off[index] > 0
    let last = time[index]
    break
  end
  let index = index - 1
end
let recovery_us = (last - 300u) * 1e6
echo "recovery_us = $&recovery_us"
.endc

.end
