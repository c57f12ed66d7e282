* ==============================================================================
* standin_alive.spice          stand-in ref3tap with taps known by hand
* ==============================================================================
* 1 uA into a 2 Meg ladder gives 2.0, 1.0 and 0.2 V. A 3.3 Meg bleed from vdd
* to vss adds 1 uA at 3.3 V, so idd is 2 uA.

.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop   vdd vref_2p0 1u
Rtop   vref_2p0 vref_1p0 1Meg
Rmid   vref_1p0 vref_0p2 800k
Rlow   vref_0p2 vss 200k
Rbleed vdd vss 3.3Meg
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
