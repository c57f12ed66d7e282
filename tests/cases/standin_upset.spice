* ==============================================================================
* standin_upset.spice          stand-in ref3tap with known recovery from upsets
* ==============================================================================
* Each tap is its target times a lag and a mark. The lags follow
* min(vdd, knee) / knee, each through its own time constant (tau_low,
* tau_mid, tau_top). The mark is 1 + off x latch, where latch starts at 0,
* is set to 1 in about 1 us once the supply falls below 0.5 V after 100 us,
* and holds for about 1000 s. So after a drop-out to 0 V every tap ends at
* 1 + off of its value, and off = -0.8 leaves it dead. Every tap is also
* scaled by scale. The inner net r2t sits at r2t_dc after 100 us.

.param tau_low=20u tau_mid=20u tau_top=20u off=0 scale=1 knee=2.5 r2t_dc=0.6
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bdrive  drive  vss v = min(v(vdd, vss), knee) / knee
Rlowlag drive  lowlag 1Meg
Clowlag lowlag vss {tau_low / 1Meg}
Rmidlag drive  midlag 1Meg
Cmidlag midlag vss {tau_mid / 1Meg}
Rtoplag drive  toplag 1Meg
Ctoplag toplag vss {tau_top / 1Meg}
Bset    vss    latch i = (v(vdd, vss) < 0.5 && time > 100u ? 1 : 0) * (1 - v(latch, vss))
Rlatch  latch  vss 1G
Clatch  latch  vss 1u
Bmark   mark   vss v = scale * (1 + off * v(latch, vss))
Blow    vref_0p2 vss v = 0.2 * v(lowlag, vss) * v(mark, vss)
Bmid    vref_1p0 vss v = 1.0 * v(midlag, vss) * v(mark, vss)
Btop    vref_2p0 vss v = 2.0 * v(toplag, vss) * v(mark, vss)
Rload   vdd    vss 1Meg
* inner nets that the benches check
Br2t    r2t    vss v = time > 100u ? r2t_dc : 0.6
Rr2t    r2t    vss 1Meg
Rpb     pb     vss 1Meg
Rng     ng     vss 1Meg
Rpc     pc     vss 1Meg
Rn6     n6     vss 1Meg
Rr1t    r1t    vss 1Meg
Rpbc    pbc    vss 1Meg
Rpcc    pcc    vss 1Meg
Rngc    ngc    vss 1Meg
Rz      z      vss 1Meg
.ends ref3tap
