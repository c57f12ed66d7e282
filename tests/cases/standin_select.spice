* ==============================================================================
* standin_select.spice          stand-in ref3tap and tapmux3 for the select bench
* ==============================================================================
* The bench changes the select code every 250 us from 320 us on. Each tap of
* the stand-in ref3tap is its target times 1 - dipK x exp(-(t - tc) / tauK),
* where tc is the latest change, so a tap with a dip above 1 % stays off for
* tauK ln(100 dipK) after each change; itap scales every tap, and 0 leaves
* them dead. The stand-in tapmux3 is 1 MOhm from each input to out, on no
* code, so it loads nothing that the taps feel.

.param dip0=0.05 dip1=0.05 dip2=0.05 tau0=20u tau1=20u tau2=20u itap=1
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Bage   age  vss v = time > 320u ? time - 320u - 250u * floor((time - 320u) / 250u) : 1
Blow   vref_0p2 vss v = itap * 0.2 * (1 - (time > 320u ? dip0 * exp(-v(age, vss) / tau0) : 0))
Bmid   vref_1p0 vss v = itap * 1.0 * (1 - (time > 320u ? dip1 * exp(-v(age, vss) / tau1) : 0))
Btop   vref_2p0 vss v = itap * 2.0 * (1 - (time > 320u ? dip2 * exp(-v(age, vss) / tau2) : 0))
Rload  vdd  vss 1Meg
* inner nets that the benches set
Rpb    pb   vss 1Meg
Rpc    pc   vss 1Meg
Rng    ng   vss 1Meg
Rr1t   r1t  vss 1Meg
Rr2t   r2t  vss 1Meg
Rn6    n6   vss 1Meg
.ends ref3tap

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out
R0     in0  out 1Meg
R1     in1  out 1Meg
R2     in2  out 1Meg
Rsel0  sel0 vss 1Meg
Rsel1  sel1 vss 1Meg
Ren    en   vss 1Meg
.ends tapmux3
