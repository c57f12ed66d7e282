* ==============================================================================
* standin_short_pins.spice          stand-in ref3tap that lacks a pin
* ==============================================================================

.subckt ref3tap vdd vss vref_1p0 vref_2p0
Itop vdd vref_2p0 1u
Rtop vref_2p0 vref_1p0 1Meg
Rlow vref_1p0 vss 1Meg
.ends ref3tap
