* ==============================================================================
* standin_window.spice          stand-in ref3tap with false readings in time
* ==============================================================================
* Every tap is its target times 1 + gain (vdd - 4 V). The net mem is fed
* from 1 V through 1 GOhm onto 1 uF. An operating point leaves it at 1 V,
* while a power-up from 0 V leaves it near 0 V for far longer than a run.
* While mem is below 0.5 V, every tap falls to 0.3 of its value within
* 200 us of the time tfalse. Within 200 us of the time tbad it falls in
* either state. Within 200 us of the time tout the inner net r2t lies at
* rail_dip (-0.5 V), else at 0.6 V. Within 200 us of the time thigh the
* inner net r1t lies rail_rise (0.5 V) above the supply, else at 0.05 V, and
* within 200 us of the time ttop vref_2p0 lies rail_rise above the supply.

.param gain=0 tfalse=-1 tbad=-1 tout=-1 rail_dip=-0.5 thigh=-1 ttop=-1 rail_rise=0.5
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Vone   one      vss 1
Rmem   one      mem 1G
Cmem   mem      vss 1u
Bscale scale    vss v = (1 + gain * (v(vdd) - 4))
+ * ((v(mem) < 0.5 && abs(time - tfalse) < 200u) || abs(time - tbad) < 200u ? 0.3 : 1)
Elow   vref_0p2 vss scale vss 0.2
Emid   vref_1p0 vss scale vss 1.0
Btop   vref_2p0 vss v = abs(time - ttop) < 200u ? v(vdd) + rail_rise : 2.0 * v(scale)
* loads that give each tap a diagonal, which KLU needs for a nodeset
Rlow   vref_0p2 vss 1Meg
Rmid   vref_1p0 vss 1Meg
Rtop   vref_2p0 vss 1Meg
Rload  vdd      vss 1Meg
* inner nets that the benches check and set
Rpb    pb       vss 1Meg
Rng    ng       vss 1Meg
Rpc    pc       vss 1Meg
Rn6    n6       vss 1Meg
Br1t   r1t      vss v = abs(time - thigh) < 200u ? v(vdd) + rail_rise : 0.05
Rr1t   r1t      vss 1Meg
Br2t   r2t      vss v = abs(time - tout) < 200u ? rail_dip : 0.6
Rr2t   r2t      vss 1Meg
Rpbc   pbc      vss 1Meg
Rpcc   pcc      vss 1Meg
Rngc   ngc      vss 1Meg
Rz     z        vss 1Meg
Rx3    x3       vss 1Meg
Rx4    x4       vss 1Meg
Rx8    x8       vss 1Meg
Ry4    y4       vss 1Meg
.ends ref3tap
