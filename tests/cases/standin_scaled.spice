* ==============================================================================
* standin_scaled.spice          stand-in ref3tap with a settable tap current
* ==============================================================================
* The tap current is the parameter itap. Each tap is itap times its share of
* the 2 Meg ladder, so itap = 0.49u puts vref_1p0 at 0.49 V.

.param itap=1u
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop vdd vref_2p0 {itap}
Rtop vref_2p0 vref_1p0 1Meg
Rmid vref_1p0 vref_0p2 800k
Rlow vref_0p2 vss 200k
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
