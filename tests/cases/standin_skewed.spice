* ==============================================================================
* standin_skewed.spice          stand-in ref3tap with one tap off target
* ==============================================================================
* Each tap is forced by its own source from the parameters low, mid and top,
* so the tests can put the worst error on any tap.

.param low=0.2 mid=1.0 top=2.0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Elow vref_0p2 vss vdd vss {low / 3.3}
Emid vref_1p0 vss vdd vss {mid / 3.3}
Etop vref_2p0 vss vdd vss {top / 3.3}
Rload vdd vss 1Meg
.ends ref3tap
