* ==============================================================================
* standin_bare.spice          stand-in ref3tap with no inner nets
* ==============================================================================
* The taps of standin_alive.spice without the inner nets that the benches
* read, so a bench that needs them must fail.

.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop   vdd vref_2p0 1u
Rtop   vref_2p0 vref_1p0 1Meg
Rmid   vref_1p0 vref_0p2 800k
Rlow   vref_0p2 vss 200k
.ends ref3tap
