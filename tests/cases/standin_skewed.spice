* ==============================================================================
* standin_skewed.spice          stand-in ref3tap with one tap off target
* ==============================================================================
* Each tap is forced by its own source from the parameters low, mid and top,
* so the tests can put the worst error on any tap. The inner net pb follows
* the parameter pb in the same way, at a supply of 3.3 V.

.param low=0.2 mid=1.0 top=2.0 pb=1.0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Elow vref_0p2 vss vdd vss {low / 3.3}
Emid vref_1p0 vss vdd vss {mid / 3.3}
Etop vref_2p0 vss vdd vss {top / 3.3}
Rload vdd vss 1Meg
* inner nets that the dcop bench checks
Epb  pb  vss vdd vss {pb / 3.3}
Rng  ng  vss 1Meg
Rpc  pc  vss 1Meg
Rn6  n6  vss 1Meg
Rr1t r1t vss 1Meg
Rr2t r2t vss 1Meg
.ends ref3tap
