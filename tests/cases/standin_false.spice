* ==============================================================================
* standin_false.spice          stand-in ref3tap with false DC points
* ==============================================================================
* In a DC solve the inner net ng is pushed up, except at the temperature
* tfalse and the supply vfalse, where it is pushed down. In a transient past
* time 0 the push is always up. Pushed up, ng sits near 1.14 V and the taps
* are on their targets, which follow temperature and supply as in
* standin_thermal.spice. Pushed down, ng sits near -0.14 V and every tap is
* 0.2 of its target. So a sweep fails at tfalse or vfalse, while a transient
* that starts from a good neighbour stays good. ngspice leaves time at 0 or at
* the previous sweep value in a DC solve, so a transient is told apart by a
* time between 0 and 1 ms.
*
* At the temperature tbad or the supply vbad every tap falls to 0.3 of its
* value in every analysis. In a transient each tap is also scaled by
* 1 + drift. Each tap sits behind 1 kOhm, so that an initial condition can
* hold it. The inner net x8 is a source of x8slope per C from 27 C, which an
* initial condition cannot move. Its load gives it the diagonal that KLU
* needs for a nodeset.

.param slope=0 gain=0 tfalse=1000 vfalse=1000 tbad=1000 vbad=1000 drift=0 x8slope=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bpush  vss ng i = -10u * v(ng) * (v(ng) - 0.5) * (v(ng) - 1)
+ + (time > 0 && time < 1m ? 1u : (abs(temper - tfalse) < 1 || abs(v(vdd) - vfalse) < 0.05 ? -1u : 1u))
Cpush  ng  vss 1p
Bscale scale vss v = (1 + slope * (temper - 27) + gain * (v(vdd) - 4)) * (0.2 + 0.8 * min(1, max(0, v(ng))))
+ * (abs(temper - tbad) < 1 ? 0.3 : 1) * (abs(v(vdd) - vbad) < 0.05 ? 0.3 : 1) * (time > 0 && time < 1m ? 1 + drift : 1)
Elow   low vss scale vss 0.2
Emid   mid vss scale vss 1.0
Etop   top vss scale vss 2.0
Rlow   low vref_0p2 1k
Rmid   mid vref_1p0 1k
Rtop   top vref_2p0 1k
Rload  vdd vss 1Meg
* inner nets that the benches check and hold
Rpb    pb  vss 1Meg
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
Bx8    x8  vss v = x8slope * (temper - 27)
Rx8    x8  vss 1Meg
Ry4    y4  vss 1Meg
.ends ref3tap
