* ==============================================================================
* standin_mux_open_out.spice          stand-in tapmux3 whose out reaches nothing
* ==============================================================================
* The gates of standin_mux_eleven.spice, decoded correctly, meet on an inner
* net that is not joined to the out pin.

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out

* decoder
Bon0   on0  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 joint I = (v(in0) - v(joint)) * (v(on0, vss) > 0.5 ? 1 / 2k : 1p)
Bgate1 in1 joint I = (v(in1) - v(joint)) * (v(on1, vss) > 0.5 ? 1 / 2k : 1p)
Bgate2 in2 joint I = (v(in2) - v(joint)) * (v(on2, vss) > 0.5 ? 1 / 2k : 1p)

.ends tapmux3
