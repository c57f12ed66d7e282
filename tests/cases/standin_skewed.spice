* ==============================================================================
* standin_skewed.spice          stand-in ref3tap with one tap off target
* ==============================================================================
* Each tap is forced by its own source from the parameters low, mid and top,
* so the tests can put the worst error on any tap. The inner nets pb and z
* follow the parameters pb and z in the same way, at a supply of 3.3 V.
* Every forced net has a load, because KLU sets a nodeset only where the
* net has a diagonal entry.

.param low=0.2 mid=1.0 top=2.0 pb=1.0 z=1.0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Elow vref_0p2 vss vdd vss {low / 3.3}
Emid vref_1p0 vss vdd vss {mid / 3.3}
Etop vref_2p0 vss vdd vss {top / 3.3}
Rload vdd vss 1Meg
Rlow vref_0p2 vss 1Meg
Rmid vref_1p0 vss 1Meg
Rtop vref_2p0 vss 1Meg
* inner nets that the benches check and hold
Epb  pb  vss vdd vss {pb / 3.3}
Rpb  pb  vss 1Meg
Rng  ng  vss 1Meg
Rpc  pc  vss 1Meg
Rn6  n6  vss 1Meg
Rr1t r1t vss 1Meg
Rr2t r2t vss 1Meg
Rpbc pbc vss 1Meg
Rpcc pcc vss 1Meg
Rngc ngc vss 1Meg
Ez   z   vss vdd vss {z / 3.3}
Rz   z   vss 1Meg
Rx3  x3  vss 1Meg
Rx4  x4  vss 1Meg
Rx8  x8  vss 1Meg
Ry4  y4  vss 1Meg
.ends ref3tap
