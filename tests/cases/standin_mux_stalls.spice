* ==============================================================================
* standin_mux_stalls.spice          stand-in tapmux3 that stops a sweep at 1.5 V
* ==============================================================================
* The gates of standin_mux_eleven.spice, decoded correctly, except that the
* closed in0 gate divides by zero above 1.5 V. A DC sweep of in0 ends with an
* error after 27 points, all of which are good on-states of 2 kOhm.

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out

* decoder
Bon0   on0  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 out I = v(on0, vss) > 0.5 ? (v(in0) - v(out)) / (2k * (v(in0) < 1.5 ? 1 : 0)) : (v(in0) - v(out)) * 1p
Bgate1 in1 out I = (v(in1) - v(out)) * (v(on1, vss) > 0.5 ? 1 / 2k : 1p)
Bgate2 in2 out I = (v(in2) - v(out)) * (v(on2, vss) > 0.5 ? 1 / 2k : 1p)

.ends tapmux3
