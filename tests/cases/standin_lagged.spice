* ==============================================================================
* standin_lagged.spice          stand-in ref3tap whose taps lag the supply
* ==============================================================================
* The taps of standin_thermal.spice at 27 C (gain, vwave), driven by a copy
* of vdd behind an RC of tau instead of vdd itself. On a ramp of 0.1 V/ms the
* copy settles 0.1 V/ms x tau behind vdd, and as far ahead on the way down.

.param gain=0 vwave=0 tau=100u
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Ecopy  copy     vss vdd vss 1
Rlag   copy     lag 1Meg
Clag   lag      vss {tau / 1Meg}
Bscale scale    vss v = 1 + gain * (v(lag) - 4) + vwave * sin(2 * pi * (v(lag) - 2.5) / 3)
Elow   vref_0p2 vss scale vss 0.2
Emid   vref_1p0 vss scale vss 1.0
Etop   vref_2p0 vss scale vss 2.0
* loads that give each tap a diagonal, which KLU needs for a nodeset
Rlow   vref_0p2 vss 1Meg
Rmid   vref_1p0 vss 1Meg
Rtop   vref_2p0 vss 1Meg
Rload  vdd      vss 1Meg
* inner nets that the benches check and set
Rpb    pb       vss 1Meg
Rng    ng       vss 1Meg
Rpc    pc       vss 1Meg
Rn6    n6       vss 1Meg
Rr1t   r1t      vss 1Meg
Rr2t   r2t      vss 1Meg
Rpbc   pbc      vss 1Meg
Rpcc   pcc      vss 1Meg
Rngc   ngc      vss 1Meg
Rz     z        vss 1Meg
Rx3    x3       vss 1Meg
Rx4    x4       vss 1Meg
Rx8    x8       vss 1Meg
Ry4    y4       vss 1Meg
.ends ref3tap
