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
* inner nets that the dcop bench checks
Rpb    pb  vss 1Meg
Rng    ng  vss 1Meg
Rpc    pc  vss 1Meg
Rn6    n6  vss 1Meg
Rr1t   r1t vss 1Meg
Rr2t   r2t vss 1Meg
.ends ref3tap
