* ==============================================================================
* standin_latched.spice          stand-in ref3tap with a false state
* ==============================================================================
* The inner net ng latches at 0 V or 1 V and is unstable at 0.5 V. A solve
* from the nodesets settles at 0 V, where every tap is 0.2 of its target. A
* power-up pushes ng past 0.5 V while the supply is below 1.5 V, so it ends
* at 1 V with the taps on their targets, which follow temperature and supply
* as in standin_thermal.spice.

.param slope=0 gain=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Blatch vss ng i = -10u * v(ng) * (v(ng) - 0.5) * (v(ng) - 1) + 2u * max(0, 1.5 - v(vdd))
Clatch ng  vss 1p
Bscale scale vss v = (1 + slope * (temper - 27) + gain * (v(vdd) - 4)) * (0.2 + 0.8 * v(ng))
Elow   vref_0p2 vss scale vss 0.2
Emid   vref_1p0 vss scale vss 1.0
Etop   vref_2p0 vss scale vss 2.0
* loads that give each tap a diagonal, which KLU needs for a nodeset
Rlow   vref_0p2 vss 1Meg
Rmid   vref_1p0 vss 1Meg
Rtop   vref_2p0 vss 1Meg
Rload  vdd vss 1Meg
* inner nets that the dcop bench checks
Rpb    pb  vss 1Meg
Rpc    pc  vss 1Meg
Rn6    n6  vss 1Meg
Rr1t   r1t vss 1Meg
Rr2t   r2t vss 1Meg
.ends ref3tap
