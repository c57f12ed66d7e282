* ==============================================================================
* standin_mux_eleven.spice          stand-in tapmux3 that closes in2 at code 11
* ==============================================================================
* The decoder reads sel1 alone for in2, so in2 is closed at code 11 with en
* high. Every on gate is 2 kOhm and an open gate is 1 pS.

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out

* decoder
Bon0   on0  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 out I = (v(in0) - v(out)) * (v(on0, vss) > 0.5 ? 1 / 2k : 1p)
Bgate1 in1 out I = (v(in1) - v(out)) * (v(on1, vss) > 0.5 ? 1 / 2k : 1p)
Bgate2 in2 out I = (v(in2) - v(out)) * (v(on2, vss) > 0.5 ? 1 / 2k : 1p)

.ends tapmux3
