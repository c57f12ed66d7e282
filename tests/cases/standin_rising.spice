* ==============================================================================
* standin_rising.spice          stand-in ref3tap with taps that rise exponentially
* ==============================================================================
* From the end of a 10 us ramp each tap rises as 1 - exp(-(t - 10 us) / tau)
* toward its target times end, with its own tau and end, so a tap with an
* end of 1 enters its 1 % band tau ln 100 after the ramp. The 1.0 V tap
* also carries a 50 kHz sine of amplitude ring. The inner net r2t starts
* at 0 V, as every net of a power-up does, sits at fast_r2t from 1 us to
* 1.02 ms, after the end of the first run, and at slow_r2t after it, so
* either run can be made to end outside the rails or to leave them far.

.param tau_low=20u tau_mid=20u tau_top=20u end_low=1 end_mid=1 end_top=1 ring=0
.param fast_r2t=0.6 slow_r2t=0.6
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Blow  vref_0p2 vss v = 0.2 * end_low * (1 - exp(-max(0, time - 10u) / tau_low))
Bmid  vref_1p0 vss v = 1.0 * end_mid * (1 - exp(-max(0, time - 10u) / tau_mid))
+ + ring * sin(2 * pi * 50k * time)
Btop  vref_2p0 vss v = 2.0 * end_top * (1 - exp(-max(0, time - 10u) / tau_top))
Rlow  vref_0p2 vss 1Meg
Rmid  vref_1p0 vss 1Meg
Rtop  vref_2p0 vss 1Meg
Rload vdd vss 1Meg
* inner nets that the benches check
Br2t  r2t vss v = time > 1.02m ? slow_r2t : (time > 1u ? fast_r2t : 0)
Rr2t  r2t vss 1Meg
Rpb   pb  vss 1Meg
Rng   ng  vss 1Meg
Rpc   pc  vss 1Meg
Rn6   n6  vss 1Meg
Rr1t  r1t vss 1Meg
Rpbc  pbc vss 1Meg
Rpcc  pcc vss 1Meg
Rngc  ngc vss 1Meg
Rz    z   vss 1Meg
.ends ref3tap
