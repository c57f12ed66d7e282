* ==============================================================================
* standin_mux_short_pins.spice          stand-in tapmux3 that lacks the en pin
* ==============================================================================

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 out

* decoder
Bon0   on0  vss V = v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1  vss V = v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2  vss V = v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 out I = (v(in0) - v(out)) * (v(on0, vss) > 0.5 ? 1 / 2k : 1p)
Bgate1 in1 out I = (v(in1) - v(out)) * (v(on1, vss) > 0.5 ? 1 / 2k : 1p)
Bgate2 in2 out I = (v(in2) - v(out)) * (v(on2, vss) > 0.5 ? 1 / 2k : 1p)

.ends tapmux3
