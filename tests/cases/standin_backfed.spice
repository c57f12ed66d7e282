* ==============================================================================
* standin_backfed.spice          stand-in ref3tap that feeds vdd
* ==============================================================================
* The taps of standin_alive.spice, with idd of 2 uA at 3.3 V less the
* current back that a source from vss pushes into vdd.

.param back=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop   vdd vref_2p0 1u
Rtop   vref_2p0 vref_1p0 1Meg
Rmid   vref_1p0 vref_0p2 800k
Rlow   vref_0p2 vss 200k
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
