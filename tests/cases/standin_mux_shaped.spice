* ==============================================================================
* standin_mux_shaped.spice          stand-in tapmux3 with Ron and leakage by hand
* ==============================================================================
* Each gate is a B source, on when the decoder selects it. An on gate is a
* resistance of rpeakK x 3.3 / vdd / (1 + |v(inK) - vpeakK|), which peaks at
* rpeakK x 3.3 / vdd when the input is at vpeakK. An open gate is a
* conductance of goffK x vdd / 3.3, times kcode at code 11 with en high.
* The supply in the open gate is held to at least 1 V, so that the first
* Newton step, taken from 0 V, does not leave out floating.

.param rpeak0=2k  rpeak1=3k  rpeak2=4k
.param vpeak0=0.6 vpeak1=1.2 vpeak2=1.8
.param goff0=1p   goff1=1p   goff2=1p   kcode=1

.subckt tapmux3 vdd vss in0 in1 in2 sel0 sel1 en out

* decoder
Bon0   on0  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon1   on1  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) < v(vdd, vss) / 2 ? 1 : 0
Bon2   on2  vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) < v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0
Bcode  code vss V = v(en, vss) > v(vdd, vss) / 2 && v(sel0, vss) > v(vdd, vss) / 2 && v(sel1, vss) > v(vdd, vss) / 2 ? 1 : 0

* gates
Bgate0 in0 out I = (v(in0) - v(out)) * (v(on0, vss) > 0.5 ? v(vdd, vss) * (1 + abs(v(in0) - {vpeak0})) / (3.3 * {rpeak0}) : {goff0} * (v(code, vss) > 0.5 ? {kcode} : 1) * max(v(vdd, vss), 1) / 3.3)
Bgate1 in1 out I = (v(in1) - v(out)) * (v(on1, vss) > 0.5 ? v(vdd, vss) * (1 + abs(v(in1) - {vpeak1})) / (3.3 * {rpeak1}) : {goff1} * (v(code, vss) > 0.5 ? {kcode} : 1) * max(v(vdd, vss), 1) / 3.3)
Bgate2 in2 out I = (v(in2) - v(out)) * (v(on2, vss) > 0.5 ? v(vdd, vss) * (1 + abs(v(in2) - {vpeak2})) / (3.3 * {rpeak2}) : {goff2} * (v(code, vss) > 0.5 ? {kcode} : 1) * max(v(vdd, vss), 1) / 3.3)

.ends tapmux3
