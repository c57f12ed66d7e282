* ==============================================================================
* standin_latched.spice          stand-in ref3tap with a false state
* ==============================================================================
* The inner net ng holds its state on 1 uF, fed from 1 V through 1 GOhm.
* Every DC solve puts it at 1 V, whatever the nodesets and the method, and
* there every tap is 0.2 of its target. A power-up from 0 V leaves ng near
* 0 V for far longer than a run, with the taps on their targets, which follow
* temperature and supply as in standin_thermal.spice. Each tap sits behind
* 1 kOhm, so that an initial condition can hold it.

.param slope=0 gain=0
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Vone   one vss 1
Rlatch one ng  1G
Clatch ng  vss 1u
Bscale scale vss v = (1 + slope * (temper - 27) + gain * (v(vdd) - 4)) * (v(ng) < 0.5 ? 1 : 0.2)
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
Rx8    x8  vss 1Meg
Ry4    y4  vss 1Meg
.ends ref3tap
