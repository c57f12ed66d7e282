* ==============================================================================
* standin_short_pins.spice          stand-in ref3tap that lacks a pin
* ==============================================================================

.subckt ref3tap vdd vss vref_1p0 vref_2p0
Itop vdd vref_2p0 1u
Rtop vref_2p0 vref_1p0 1Meg
Rlow vref_1p0 vss 1Meg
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
