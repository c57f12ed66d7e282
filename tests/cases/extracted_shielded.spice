* shielded, extracted by hand
.subckt shielded vdd vss vref_2p0
X0 x1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X1 pb__a_10_20t3 pbc__a_5_5t0 x2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
Rw0 pb pb__a_10_20t3 12.5
Rw1 vss vss__label4xt2 3.1
C0 pb vss 20e-15
C1 pb__a_10_20t3 vss__label4xt2 9.5f
C2 pb vdd 300e-15
C3 pb__a_10_20t3 vdd__label0xt7 0.1p
C4 pbc__a_5_5t0 vss 10f
C5 pbc__a_5_5t0 vdd 10f
C6 pbo vss 5f
C7 pbo vdd 5f
C8 pc vss 12f
C9 pc vdd 40f
C10 pcc vss
+ 7f
C11 pcc vdd 7f
C12 pco vss 3f
C13 pco vdd 3f
C14 pb pc 25f
C15 pbc pbcx 1f
C16 pco vss 0f $ **FLOATING
.ends shielded
