* ==============================================================================
* standin_upset.spice          stand-in ref3tap with known recovery from upsets
* ==============================================================================
* Each tap is its target times a lag and a mark. The lags follow
* min(vdd, 2.5 V) / 2.5 V, each through its own time constant (tau_low,
* tau_mid, tau_top). The mark is 1 + off x (1 - mem), where mem is held at 1 V
* and discharged in about 1 us while the supply is below 0.5 V. mem recovers
* over 1000 s, so after a drop-out to 0 V every tap ends at 1 + off of its
* value, and off = -0.8 leaves it dead. Every tap is also scaled by scale.
* Each tap sits behind 1 kOhm, so that an initial condition can hold it.

.param tau_low=20u tau_mid=20u tau_top=20u off=0 scale=1
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bdrive  drive  vss v = min(v(vdd, vss), 2.5) / 2.5
Rlowlag drive  lowlag 1Meg
Clowlag lowlag vss {tau_low / 1Meg}
Rmidlag drive  midlag 1Meg
Cmidlag midlag vss {tau_mid / 1Meg}
Rtoplag drive  toplag 1Meg
Ctoplag toplag vss {tau_top / 1Meg}
Vone    one    vss 1
Rmem    one    mem 1G
Cmem    mem    vss 1u
Bclear  mem    vss i = v(mem, vss) * (v(vdd, vss) < 0.5 ? 1 : 0)
Bmark   mark   vss v = scale * (1 + off * (1 - v(mem, vss)))
Blow    low    vss v = 0.2 * v(lowlag, vss) * v(mark, vss)
Bmid    mid    vss v = 1.0 * v(midlag, vss) * v(mark, vss)
Btop    top    vss v = 2.0 * v(toplag, vss) * v(mark, vss)
Rlow    low    vref_0p2 1k
Rmid    mid    vref_1p0 1k
Rtop    top    vref_2p0 1k
Rload   vdd    vss 1Meg
* inner nets that the benches check and hold
Rpb     pb     vss 1Meg
Rng     ng     vss 1Meg
Rpc     pc     vss 1Meg
Rn6     n6     vss 1Meg
Rr1t    r1t    vss 1Meg
Rr2t    r2t    vss 1Meg
Rpbc    pbc    vss 1Meg
Rpcc    pcc    vss 1Meg
Rngc    ngc    vss 1Meg
Rz      z      vss 1Meg
Rx3     x3     vss 1Meg
Rx4     x4     vss 1Meg
Rx8     x8     vss 1Meg
Ry4     y4     vss 1Meg
.ends ref3tap
