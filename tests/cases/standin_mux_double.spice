* ==============================================================================
* standin_mux_double.spice          stand-in tapmux3 that closes two gates at 10
* ==============================================================================
* The decoder closes in1 at code 10 as well as in2. Every on gate is 2 kOhm
* except the stray in1 gate at code 10, which is rstray. An open gate is
* 1 pS. With the bench's 1 uA, out settles between the swept in2 and the
* 1.0 V on in1, so out is above in2 for inputs below about 1.0 V.

.param rstray=4k

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out

* decoder
Bon0   on0    vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1    vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2    vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 out I = (v(in0) - v(out)) * (v(on0, vss) > 0.5 ? 1 / 2k : 1p)
Bgate1 in1 out I = (v(in1) - v(out)) * (v(on1, vss) > 0.5 ? 1 / 2k : v(on2, vss) > 0.5 ? 1 / {rstray} : 1p)
Bgate2 in2 out I = (v(in2) - v(out)) * (v(on2, vss) > 0.5 ? 1 / 2k : 1p)

.ends tapmux3
