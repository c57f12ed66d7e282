* ==============================================================================
* standin_thermal.spice          stand-in ref3tap whose taps follow T and vdd
* ==============================================================================
* Every tap is its target times one scale. The scale moves linearly with
* temperature (slope, per C from 27 C) and supply (gain, per V from 4 V), and
* by a sine of amplitude twave over -40 to 125 C and of amplitude vwave over
* 2.5 to 5.5 V, whose extremes lie inside the sweeps. At the temperature
* tbad or the supply vbad every tap falls to 0.3 of its value.

.param slope=0 gain=0 twave=0 vwave=0 tbad=1000 vbad=1000
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bscale scale vss v = (1 + slope * (temper - 27) + gain * (v(vdd) - 4)
+ + twave * sin(2 * pi * (temper + 40) / 165) + vwave * sin(2 * pi * (v(vdd) - 2.5) / 3))
+ * (abs(temper - tbad) < 1 ? 0.3 : 1) * (abs(v(vdd) - vbad) < 0.05 ? 0.3 : 1)
Elow  vref_0p2 vss scale vss 0.2
Emid  vref_1p0 vss scale vss 1.0
Etop  vref_2p0 vss scale vss 2.0
* loads that give each tap a diagonal, which KLU needs for a nodeset
Rlow  vref_0p2 vss 1Meg
Rmid  vref_1p0 vss 1Meg
Rtop  vref_2p0 vss 1Meg
Rload vdd vss 1Meg
* inner nets that the benches check and hold
Rpb   pb  vss 1Meg
Rng   ng  vss 1Meg
Rpc   pc  vss 1Meg
Rn6   n6  vss 1Meg
Rr1t  r1t vss 1Meg
Rr2t  r2t vss 1Meg
Rpbc  pbc vss 1Meg
Rpcc  pcc vss 1Meg
Rngc  ngc vss 1Meg
Rz    z   vss 1Meg
Rx3   x3  vss 1Meg
Rx4   x4  vss 1Meg
Rx8   x8  vss 1Meg
Ry4   y4  vss 1Meg
.ends ref3tap
