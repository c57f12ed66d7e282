* ==============================================================================
* standin_coupled.spice          stand-in ref3tap with a capacitor from vdd
* ==============================================================================
* The taps of standin_alive.spice, with cc from vdd to vref_1p0. The 1.0 V
* tap sees 1 Meg to vss, since the current source above it is open, so its
* gain from vdd is w R cc / sqrt(1 + (w R cc)^2) with R of 1 Meg. ct from
* vdd to vref_2p0 sees the whole ladder of 2 Meg, and the taps below divide
* it. back is pushed from vss into vdd against the draw of 2 uA at 3.3 V.

.param cc=1p ct=0 itap=1u back=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop   vdd vref_2p0 {itap}
Rtop   vref_2p0 vref_1p0 1Meg
Rmid   vref_1p0 vref_0p2 800k
Rlow   vref_0p2 vss 200k
Ccc    vdd vref_1p0 {cc}
Cct    vdd vref_2p0 {ct}
Rbleed vdd vss 3.3Meg
Iback  vss vdd {back}
* inner nets that the benches check and hold
Rpb    pb  vss 1Meg
Rng    ng  vss 1Meg
Rpc    pc  vss 1Meg
Rn6    n6  vss 1Meg
Rr1t   r1t vss 1Meg
Rr2t   r2t vss 1Meg
Rpbc   pbc vss 1Meg
Rpcc   pcc vss 1Meg
Rngc   ngc vss 1Meg
Rz     z   vss 1Meg
Rx3    x3  vss 1Meg
Rx4    x4  vss 1Meg
Rx8    x8  vss 1Meg
Ry4    y4  vss 1Meg
.ends ref3tap
