* ==============================================================================
* standin_late.spice          stand-in ref3tap that comes up after 250 us
* ==============================================================================
* Every tap sits at 0.2 of its target until 250 us of a transient, so each
* operating point fails the check, and on its target after that. creep adds
* its value, relative, to the taps for every 100 us past 250 us.

.param creep=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bscale scale vss v = time > 250u ? 1 + creep * (time - 250u) / 100u : 0.2
Elow   low vss scale vss 0.2
Emid   mid vss scale vss 1.0
Etop   top vss scale vss 2.0
Rlow   low vref_0p2 1k
Rmid   mid vref_1p0 1k
Rtop   top vref_2p0 1k
Rload  vdd vss 1Meg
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
