* ==============================================================================
* standin_ripple.spice          stand-in ref3tap with a ripple on r2t
* ==============================================================================
* The taps are those of standin_alive.spice. The inner node r2t carries a
* 50 kHz sine of amplitude amp on r2t_dc (0.6 V), so its peak-to-peak is
* twice amp, and the tap current carries a sine of itap_amp. An r2t_dc under
* -0.1 V puts r2t outside the rails. From 200.1 us, the end of the bench's
* supply step, r2t also carries a ring of ring_amp at ring_freq that decays
* with ring_tau.

.param amp=5m itap_amp=0 itap=1u r2t_dc=0.6 ring_amp=0 ring_freq=200k ring_tau=2u
.subckt ref3tap vdd vss vref_0p2 vref_1p0 vref_2p0
Itop   vdd vref_2p0 sin({itap} {itap_amp} 50k)
Rtop   vref_2p0 vref_1p0 1Meg
Rmid   vref_1p0 vref_0p2 800k
Rlow   vref_0p2 vss 200k
Vr2t   r2t ring sin({r2t_dc} {amp} 50k)
Bring  ring vss v = time > 200.1u ? ring_amp * exp(-(time - 200.1u) / ring_tau)
+ * cos(2 * pi * ring_freq * (time - 200.1u)) : 0
Rr2t   r2t vss 1Meg
* inner nets that the benches check and hold
Rpb    pb  vss 1Meg
Rng    ng  vss 1Meg
Rpc    pc  vss 1Meg
Rn6    n6  vss 1Meg
Rr1t   r1t vss 1Meg
Rpbc   pbc vss 1Meg
Rpcc   pcc vss 1Meg
Rngc   ngc vss 1Meg
Rz     z   vss 1Meg
Rx3    x3  vss 1Meg
Rx4    x4  vss 1Meg
Rx8    x8  vss 1Meg
Ry4    y4  vss 1Meg
.ends ref3tap
