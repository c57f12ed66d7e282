# cuttap

## 1 Design

`cuttap` sizes, netlists and lays out ref3tap, a three-tap current-mode CMOS voltage reference on SKY130 after the weak-inversion reference paper (Xia, Xie and Sun, "A CMOS Voltage Reference Based on VGS and ΔVGS in the Weak Inversion Region", section 2). A PTAT current from ΔVGS of M3/M4 across R1 and a CTAT current from VGS of M6 across R2 are mirrored by M10 and M9 into a tapped ladder R3. The taps give 0.2 V, 1.0 V and 2.0 V from a supply of 2.5 V to 5.5 V. Every mirror has a low-voltage self-biased cascode: a bias resistor between the mirror gate and the cascode gate (RB2 between pb and pbc, RB3 between ngc and ng, RB7 between pc and pcc) sets the drain voltage of the device below near I × RB. M4 and M8, whose drains would otherwise follow vdd, have a second NMOS cascode (M4D, M8D) on a gate z held three diodes above vss by its own branch (M14, M14C, MZ1 to MZ3), so the supply's swing and the impact ionisation that comes with it stay out of the loop. The output cascodes M10C and M9C take their gates from taps pbo and pco on RB2 and RB7, so the output pair and its cascodes fit in the 0.5 V that the 2.0 V tap leaves at 2.5 V. The start-up pulls st low through N1, fifteen W 0.42 µm, L 20 µm devices in series with the gate on vdd, so that no NMOS gate loads pb, pbc, pc or pcc; while the loop is off P2 injects into ng and P3 lifts z, and once it runs P1 lifts st to vdd. C1 (3 pF) filters the 1.0 V tap, and C2 (about 1 pF) on the drain of M6 is the dominant pole of the CTAT loop, which oscillates without it. C3 (0.37 pF) from vdd to x4 feeds into the branch of M4 the current that the supply drives through the capacitance of pb and its nets, so that the diode M2 does not carry it and M10 does not copy it into the taps (section 7.2). The devices are nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po_0p69 units and cap_mim_m3_1.

tapmux3 routes one of the three taps to a test or ADC pin. Each of its three gates is an nfet_g5v0d10v5 and a pfet_g5v0d10v5 in parallel, with the NMOS body on vss and the PMOS body on vdd, and a decoder of inverters and three-input NAND gates drawn from the same devices gives each gate a true and a complement drive at vdd levels. The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | the rails of ref3tap |
| in0, in1, in2 | input | taps of 0.2 V, 1.0 V and 2.0 V |
| sel1, sel0 | input at vdd levels | code 00 selects in0, 01 in1 and 10 in2; 11 opens every gate; driven rail to rail from the vdd domain, so logic from a lower supply needs a level shifter |
| en | input at vdd levels | low opens every gate; driven rail to rail from the vdd domain, so logic from a lower supply needs a level shifter |
| out | output | the selected tap, to the pin; while every gate is open, left open or held between 0.2 V and 2.0 V, because held lower, at vss for example, the open gates leak from the taps far beyond the 1 nA of mux_off_leakage at 125 °C and pull the taps down |

The last three rows rest on runs by hand of the netlist of tapmux3 at 03cdaf5, at the five sign-off corners with the taps on sources. With en and sel0 at 1.8 V (code 01) and a 5.5 V supply, out on 1 TΩ read 0.36 to 0.60 V at 125 °C and 3.47 V at −40 °C instead of the 1.0 V of in1, and the cell drew 211 to 381 µA; at 2.5 V out read 1.000 V. With every gate open at 125 °C, out held at 0 V drew up to 25.9 nA from vref_2p0 at sf and 12.2 nA at ff_rlow, out held at 0.2 V at most 0.661 nA from any tap, and out on 1 TΩ at most 0.365 nA at −40 °C and 125 °C and both supplies.

The user's specification in `specs/ref3tap.toml` gives the tap voltages, the supply and temperature ranges and the device choices. `cuttap size` characterises the kit's devices in ngspice, solves Eq. 21 of the paper for the zero-TC ratio, chooses the unit counts and writes `sizing/ref3tap.toml` and `netlist/ref3tap.spice`. The netlister and the tile compiler read only the sizing file, so the schematic and the layout always describe the same circuit. The matched devices are drawn as common-centroid and interdigitated arrays with dummies and guard rings, from units that the kit's Magic generators draw, and the cell is placed in rows and routed by the tool in metal 2 to 4.

## 2 Use

Two commands cover a fresh machine, run from the project's root:

```
make signoff     # size ref3tap and tapmux3, build their views, sign off
make test        # the tool's own tests
```

`make signoff` runs `cuttap size specs/ref3tap.toml` and `cuttap mux --inputs 3 --vin 0.2:2.0 --vdd 2.5:5.5 --tmax 125`, which rewrite the committed sizing files and netlists, builds the netlists and layouts of both cells under build/ from the sizing files and runs `signoff run signoff/ref3tap.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The machine must provide the tools below. `.ci/run` checks for each and installs pytest where it is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: kit DRC in KLayout and Magic, LVS in Magic and netgen, R+C extraction, benches over corners and mismatch, planted faults |
| Magic | device generators, layout, GDS and LEF |
| ngspice | benches and the tests of their arithmetic |
| netgen, KLayout | called by `signoff` |
| xschem | netlists one instance of each symbol in the tests |
| PYTHON_EXE | a Python that holds KLayout's `klayout.db`, which runs the layout check |
| Python 3.11 and pytest | the tool and its tests |
| PDK_ROOT | the folder that holds sky130A; every command that needs the kit stops with a message that names PDK_ROOT where it is unset or holds no kit, and hands the folder it resolved to Magic and ngspice |

## 3 Commands

The commands below are built. `python3 -m cuttap` runs them from the project's root without an install, and `pip install .` gives the `cuttap` command.

| Command | Reads | Writes |
|---|---|---|
| `cuttap size specs/ref3tap.toml [--jobs N]` | specs/ref3tap.toml, the kit's models | sizing/ref3tap.toml, netlist/ref3tap.spice, sweeps under build/size/ |
| `cuttap size --ladder 0.2,1.0,2.0 --rtotal 655k` | the command line | prints r1, r2 and r3 |
| `cuttap mux --inputs 3 --vin 0.2:2.0 --vdd 2.5:5.5 --tmax 125 [--tmin -40] [--ron 4.5k] [--leak 0.9] [--jobs N]` | the command line, the kit's models | sizing/tapmux3.toml, netlist/tapmux3.spice, sweeps under build/mux/ |
| `cuttap netlist CELL [--out FILE]` | sizing/CELL.toml | netlist/CELL.spice |
| `cuttap top [--out FILE]` | sizing/ref3tap.toml, sizing/tapmux3.toml | sizing/cuttap_top.toml |
| `cuttap symbol CELL [--sizing FILE] [--out FILE]` | sizing/CELL.toml | views/CELL.sym, an xschem symbol |
| `cuttap tile CELL [--build DIR]` | sizing/CELL.toml | build/gds/CELL.gds, build/lef/CELL.lef |
| `cuttap layout-check CELL [--gds FILE]` | sizing/CELL.toml, build/gds/CELL.gds | prints each array and resistor array, and PASS or FAIL |
| `cuttap check [--corners tt,ss,ff,sf,fs] [--temps -40,27,125] [--mc 30] [--jobs N]` | signoff/ref3tap.toml and its limits | runs in build/check/sim and build/check/mc, build/check/grid.md, and prints the figures and the verdict of `signoff run` |

`cuttap top` writes the sizing file of the hand-over tile cuttap_top: ref3tap and tapmux3 as instances, each tap of the reference on the mux input of the same rank (vref_0p2 on in0, vref_1p0 on in1, vref_2p0 on in2), shared vdd and vss, and the pins vdd, vss, sel0, sel1, en, out and the three taps. The taps are brought out for test and are not meant to be loaded: each is the high-impedance node of the ladder, and a load moves it. `cuttap netlist cuttap_top` writes the tile's netlist with the netlists of both cells in it, so that it stands alone. `cuttap symbol CELL` writes an xschem symbol from the pins of the sizing file, in the order of the .subckt line: vdd on top, vss at the bottom, inputs on the left and the rest on the right, every pin end on xschem's grid of 10. Its spice_sym_def includes CELL.spice, so the cell's netlist goes beside the deck that uses it. tests/test_symbol.py places one instance of each committed symbol in a schematic with a label on each pin end, netlists it with xschem in batch mode and holds the instance line to the .subckt line of the cell's netlist; a symbol with two pins in swapped order (tests/cases/symbol_swapped.sym) fails it. The layout of cuttap_top is not drawn yet. `make size` runs `cuttap size` on the default specification and `make mux` runs `cuttap mux` with the arguments above, and each rewrites its committed sizing file and netlist. `make top` runs `cuttap top`. `make all` builds the netlists, the layouts and the symbols under build/. `make update` rewrites the committed netlists and symbols, which sign-off compares with the built ones. `make layout-check` runs the layout check on the built ref3tap, and exits with status 1 on a finding and 2 when it can't run. A wrong or missing input stops a command with exit status 2 and a message that names the file, the key and the reason. A kit that is not on the machine is refused, and so is an ngspice run that fails. `cuttap mux` names the argument that it can't use (a range such as `--vin 2.0:0.2` or `--vdd 5.5` without its second end, a letter in a number, an input count other than 3) and writes nothing.

`cuttap check` without options runs `signoff run signoff/ref3tap.toml` and exits with its status. Given a grid, it first refuses with exit status 2 any corner that the limits file does not name, a temperature that is not a number, an empty list and a sample count that is not a whole number or is 1, which `signoff sim` refuses. The short names ss and ff stand for the corners ss_rhigh and ff_rlow. It then runs the ref3tap benches of the configuration over the corners and temperatures with `signoff sim`, and the mismatch samples at tt where --mc is above 0. It prints one table of the main figures by corner, temperature and supply and the mean and sigma of dcop.v1p0 over the samples, and writes the same table to build/check/grid.md. The figures are shown and not judged. Last it runs `signoff run` and passes on its exit status, except that a pass becomes status 1 when a `signoff sim` run failed or printed a figure line that could not be read. A `signoff sim` run also exits with status 1 where a row misses at a corner of the grid, and that alone is left for `signoff run` to judge.

The ladder command splits a total resistance at the tap voltages, from the bottom of the ladder up. On the paper's targets it prints 65.5, 262.0 and 327.5 kΩ, against the published 65, 255 and 335 kΩ. A resistance takes the suffix k or meg; a suffix m or M is refused with a message that names meg (exit status 2), because SPICE reads both as milli and `--rtotal 1M` printed three ladders of 0.0 kΩ. The same holds for `--ron` of `cuttap mux`.

## 4 Specification file

The specification holds the targets, the unit devices, the sizes that are fixed by other concerns (mismatch, settling, startup and the stability of the CTAT loop) and the ranges over which the solver searches the remaining counts. A shortened example follows.

```toml
cell = "ref3tap"
kit  = "sky130"

[target]
taps            = { vref_0p2 = 0.2, vref_1p0 = 1.0, vref_2p0 = 2.0 }
vdd             = [2.5, 5.5]
vdd_nominal     = 3.3
temp            = [-40.0, 125.0]
temp_nominal    = 27.0
tap_tolerance   = 0.01
ratio_tolerance = 0.01
supply_ua       = 4.0

[fixed]
m1_columns   = 8
m3_units     = 16
m4_units     = 64
r1_strings   = 2
n1           = { w = 0.42, l = 20.0, series = 15 }
cascode      = { w = 10.0, l = 4.0 }
pair_cascode = { w = 10.0, l = 2.0 }

[search]
r1_units    = [6, 6]
r2_units    = [8, 40]
m9_columns  = [4, 16]
m10_columns = [6, 28]
r3_units    = [20, 40]

[mismatch]
target = 0.006
widen  = { R1 = [1, 2], R2 = [1, 2], R3 = [1, 2] }

[characterise]
temps         = 12
currents      = 13
current_range = [0.06e-6, 1.5e-6]
column_range  = [0.004e-6, 0.2e-6]
drain_m6      = 1.7
drain_m1      = 1.83
drain_z       = 2.9
drain_y4      = 1.65

[bias]
margin  = 0.05
corners = ["tt", "ss_rhigh", "ff_rlow", "sf", "fs"]
temps   = [-40.0, 27.0, 125.0]
rounds  = 6
start   = { rb2 = 8, rb3 = 11, rb7 = 8, pbo = 7, pco = 7 }
```

The keys are listed below. Voltages are in V, currents in A except supply_ua, sizes in µm.

| Key | Meaning |
|---|---|
| target.taps | tap net and its voltage at the nominal supply and temperature; the highest tap is the top of R3 |
| target.vdd, target.temp | supply and temperature ranges; the temperature range is the span of the characterisation |
| target.vdd_nominal, target.temp_nominal | the point at which the taps are set and Eq. 21 is taken (T0) |
| target.tap_tolerance | allowed error of the top tap at the nominal point, relative |
| target.ratio_tolerance | allowed error of the counted ratio against the Eq. 21 ratio, relative |
| target.supply_ua | supply current budget at typical, nominal supply and temperature |
| unit.nmos, unit.pmos, unit.resistor | unit devices, with the keys of the sizing file |
| fixed.m1_columns, m2_columns, m5_columns, m7_columns, m14_columns | columns of the PMOS mirrors; each mirror's cascode takes one device for two columns |
| fixed.m3_units ... fixed.m8d_units, fixed.r1_strings | units of M3, M4, M6, M8, M3C, M4C, MD1, M4D and M8D, and the strings of R1 |
| fixed.p1, n1, p2, p3 | w, l, series and units of the start-up devices |
| fixed.cascode, pair_cascode | w and l of the PMOS cascodes and of M3C and M4C |
| fixed.c1, c2, c3 | w, l and units of the MIM capacitors |
| search.r1_units, r2_units, m9_columns, m10_columns, r3_units | lowest and highest count searched; R3 takes only multiples of the least ladder that puts every tap on a unit boundary |
| mismatch.target | design target of the Pelgrom estimate of σ/mean on the middle tap at tt, a fraction (0.006 is 0.6 %); without the section nothing is widened |
| mismatch.widen | for R1, R2 and R3, the range of k: the resistor is drawn as k times its strings, each of k times its units, so its value and its taps stay and its body area grows by k² |
| characterise.temps | temperatures of the sweeps, evenly spaced over target.temp; T0 is added |
| characterise.currents, current_range, column_range | points and span of the M4 current and of the current of one PMOS column |
| characterise.drain_m6, drain_m1, drain_z, drain_y4 | drain voltages of M6, M1C, M14C and M4C at the nominal supply, as the circuit sets them |
| bias.margin | least saturation margin, in V, of every device below a cascode at the lowest supply |
| bias.corners, temps | corners and temperatures at which the margin must hold |
| bias.rounds | most rounds of operating points in the search of the bias resistors |
| bias.start | counts that start the search: units of RB2, RB3 and RB7, and pbo and pco, the units of RB2 and RB7 between pb or pc and the gate of M10C or M9C |

## 5 Sizing file

`cuttap size` writes the sizing file, and a test checks that the committed one is exactly what it writes. The file holds the cell name, the kit, the pin order and one `[[device]]` table for each device of the paper. A device takes its model and size from a `[unit.NAME]` table or gives them itself. An example with one of each kind follows.

```toml
cell = "ref3tap"
kit  = "sky130"
pins = ["vdd", "vss", "vref_0p2", "vref_1p0", "vref_2p0"]

[unit.pmos]
model  = "pfet_g5v0d10v5"
w      = 4.0
l      = 20.0
series = 2

[[device]]
name    = "M1"
unit    = "pmos"
d       = "x1"
g       = "pb"
s       = "vdd"
b       = "vdd"
columns = 8

[[device]]
name  = "R3"
model = "res_xhigh_po_0p69"
l     = 20.0
ends  = ["vref_2p0", "vss"]
units = 40
taps  = { vref_1p0 = 20, vref_0p2 = 4 }

[[device]]
name   = "C1"
model  = "cap_mim_m3_1"
top    = "vref_1p0"
bottom = "vss"
w      = 30.0
l      = 25.0
units  = 2
```

The keys are listed below. Sizes are in µm. A list `inputs` at the top names the pins that the LEF marks as inputs (tapmux3 lists in0 to in2, sel0, sel1 and en); the other pins are outputs, and vdd and vss are supplies.

| Key | Device | Meaning |
|---|---|---|
| model | all | kit device without the sky130_fd_pr__ prefix |
| unit | all | name of a `[unit.NAME]` table that gives model, w, l and series |
| d, g, s, b | MOS | drain, gate, source and body nets |
| w, l | MOS, MIM | width and length of one device or unit |
| units, columns | MOS | devices in parallel; each column is a series stack |
| series | MOS | devices in series in one column, with a common gate |
| ends | resistor | top and bottom nets of each string |
| units | resistor | resistor units in series in one string |
| strings | resistor | strings in parallel; the ends and the taps are shared by every string |
| taps | resistor | tap net and its height in units above the bottom end, in each string |
| dummies | resistor | dummy units at each end of the array, tied to vss (default 1) |
| top, bottom, units | MIM | plate nets and the number of units in parallel |

The matched groups follow as `[[array]]` tables, which the tile compiler draws as described in section 7.1. An example and the keys are given below.

```toml
[[array]]
devices = ["M3", "M4"]
pattern = "centroid"
ring    = "vss"
```

| Key | Meaning |
|---|---|
| devices | two transistors or more of one model, each in no other array |
| pattern | centroid (the layout check holds their centroids together) or interdigitated |
| ring | net of the guard ring, which must be the body of every device of the array |

The netlister writes each unit as an instance of its own and never uses m=. Each column of a series stack has inner nodes of its own, because the layout draws each column as one device whose fingers are its stages (section 7). Each MOS finger carries the drain and source area and perimeter that the generator draws for it: stripes of 0.29 µm, with an inner stripe shared by the two fingers beside it, so the schematic leaks at 125 °C as the layout does. One module, cuttap/expand.py, expands a sized device into its drawn pieces: the instance name of each stage of each column and of each unit of each string, the inner nodes between them, and the junctions of each finger. The netlister and the tile compiler both take them from it, so the two views name every piece alike; moving them there left the committed netlists and the drawn shapes unchanged (the netlists byte for byte, the GDS by an XOR in KLayout).

## 6 Sizing method

### 6.1 Reference

`cuttap size` sweeps the kit's devices at the sizes of the design, at typical and the nominal supply, over the specification's temperatures. Each ngspice run has its own folder under build/size/ and one thread, every sweep has a fixed count of points, and the runs go to a process pool of one worker per core. One run steps through a group of temperatures itself, because loading the kit's models takes longer than the sweeps of one temperature. The sweeps are listed below.

| Sweep | Devices | Gives |
|---|---|---|
| nmos | one nfet_g5v0d10v5 unit, ID against VGS at the drain voltage of M6, body on vss; one resistor unit at 0.1 V | VGS at any current, the slope factor n, VTH by a constant current of 100 nA × W/L, KT, the unit resistance |
| pmos | the PTAT diode M2 with M2C and RB2, and the CTAT diode M7 with M7C and RB7, at the same current per column; M1 with M1C at the drain of MD1, and two columns with their cascode for each of M10, M5, M14 and M9, drained at the top tap, the drain of M6, z and the top tap; the N1 leg with st at vdd | VSG of a column, the ratio of each cascoded mirror, the N1 leg current |
| pair | M3 and M4 with M3C, M4C and RB3, M3's branch fed at ngc through the measured M1 ratio, M4 with its source on a current sink and M4C's drain held where M4D holds it, body on vss | ΔVGS34 against the current of M4 |

The solver then finds, at each temperature, the PTAT current at which ΔVGS34 equals the drop on R1, the current of M5 that follows it, and VGS6 at that current. Eq. 21 is taken in the paper's form, with the bias-law term of M6 added to its denominator:

    ratio = PTAT / -(VGS6(T0) - VTH(T0) + KT + n Vt T0 d(ln I6)/dT)

The numerator is T0 times the slope of ΔVGS34 along the loop's own current. Eq. 4 makes this equal to ΔVGS34(T0) only for an ideal weak-inversion pair. On this kit ΔVGS34 rises more slowly than T, so the slope gives 47.2 mV where ΔVGS34(T0) is 55.2 mV, and ΔVGS34(T0) in the numerator would put the ratio 15 % above the swept best (Design review of ref3tap, section 3). Every slope is a least-squares fit over the temperature range, so the ratio aims at the box temperature coefficient rather than the slope at T0. ΔVGS34 by Eq. 5 and the measured slope of VGS6 are printed beside them as comparisons. A ratio that is not positive stops the command with the fixed message "solve: the zero-TC ratio of Eq. 21 is not positive, so no PTAT and CTAT sum is flat in temperature".

Every count in the search ranges is tried. The counted ratio takes each mirror at the ratio of its predicted currents, so output conductance is counted. A choice is kept when its supply current at typical lies within the budget, and its cost is the larger of the top tap's error and the ratio's error, each divided by its tolerance. Among the choices whose cost is at most 1 the least drawn area wins, and where none reaches 1 the least cost wins. R3 is then split at the taps. The command prints the extracted quantities, the ratio, the sizes, the predicted branch currents and taps at typical, and a Pelgrom estimate of σ/mean on vref_1p0 from the kit's own mismatch coefficients (8.2 mV·µm, 12 mV·µm and 4.64 %·µm for nfet_g5v0d10v5, pfet_g5v0d10v5 and res_xhigh_po).

Each term of the estimate is the share of one device or pair in σ/mean of vref_1p0: the threshold mismatch of M3/M4 over ΔVGS34, each PMOS mirror pair through its gm/I from the sweeps, M6 and M5/M2 in the CTAT current, and R1, R2 and R3 below the 1.0 V tap through the body coefficient of the unit over the root of its area and the count of units. The cascodes, M8 and the start-up devices are left out, because an offset of theirs moves a drain voltage, which reaches a current only through a drain conductance. Area is then spent on the resistors where it buys the most: a resistor drawn k times as wide, as k times its strings of k times its units, keeps its value and its taps, takes k² times the body area and divides its term by k. Each step raises the k of R1, R2 or R3 by one, the one that takes the most off the squared total per square micrometre of body area added, until the total meets mismatch.target or every k is at the top of its range. The command prints each term before and after, the steps, and where the target is missed the next three steps beyond the ranges and the floor that the total keeps with every resistor term at zero; the header of the sizing file carries the same. The PMOS mirrors and M3/M4 are not widened by the tool: more area there moves the saturation margins at 2.5 V and the loop's dynamics, so they stay fixed choices of the specification.

The bias resistors follow from operating points of the written circuit. RB2, RB3 and RB7 take the fewest units that keep every device below a cascode (M1, M2, M5 and M10 under the PTAT cascodes, M3 and M4 under M3C and M4C, M7 and M9 under the CTAT cascodes) at least bias.margin (50 mV) inside saturation, as |VDS| less the model's VDsat, at the lowest supply (2.5 V) at every corner and temperature of the bias section. pbo and pco, the units between pb or pc and the gates of M10C and M9C, follow the same rule for M10 and M9 alone, so the output pair takes as little of the 0.5 V above the top tap as the rule allows. M14, M14C, M4D and M8D are left out, because at 2.5 V the three diodes of the z branch ask for more than the supply and the upper cascodes run as switches by design. Each round writes the netlist, solves a checked operating point at each of the 15 conditions (a second try from a transient power-up where the taps lie more than 10 % from their targets) and reads every margin and the drop of one unit of each bias resistor. Each count then moves by the units that bring its worst device to the margin, rounded up, and a count once found short is never tried again, so the search can't swing between two counts. It ends when no count moves, within bias.rounds. Because the bias resistors enter the pmos and pair sweeps, the sweeps and Eq. 21 are taken again with the chosen counts until they no longer move (at most three passes). The command prints the least margin of every lower device and cascode, with its corner and temperature, and writes them to the header of the sizing file.

ngspice leaves out the temperature coefficient of the res_xhigh_po body, whose resistance the kit writes as an expression of its own voltage, so every sweep sees flat resistors. With `resistor_tc = true` in [target], the solver multiplies the unit resistance at each temperature by the body's factor 1 + tc1 (T − 25) + tc2 (T − 25)², with tc1 and tc2 read from the kit's resbody model at nominal sheet resistance (−2.47e-3 /°C and 2.7e-6 /°C²), taken against its value at 27 °C so that the taps stay where they are solved. The resistor ratios of the taps cancel the coefficient, but VGS6 follows the log of its current, which rises as R2 falls hot: on flat resistors the Eq. 21 ratio held vref_1p0 to 69 to 124 ppm/°C at the five corners on the schematic and to 206 to 240 ppm/°C with the coefficient, past row 2 (Design review of ref3tap, section 13). The search also skips a count of M9 and M10 columns that is prime, because such a stack folds into no equal strip columns and stands in one row: 9 and 14 columns drew a cell 1076 µm wide.

The figures below come from `make size` at 86e523d, which made 12 ngspice sweep runs and 15 operating points in 17.9 s on 6 cores.

| Quantity at 27 °C, tt | Value |
|---|---|
| slope factor n (at the current of one M6 unit) | 2.202 |
| VTH of an nmos unit, 100 nA × W/L | 766.8 mV |
| KT | −443.7 mV |
| ΔVGS34 (Eq. 5 gives) | 53.94 mV (78.94 mV) |
| PTAT voltage, T0 dΔVGS34/dT | 46.99 mV |
| VGS6 | 633.0 mV |
| bias-law term | 90.9 mV |
| denominator of Eq. 21 (T0 dVGS6/dT) | −486.6 mV (−477.9 mV) |
| Eq. 21 ratio S9 S2 R1 / (S7 S10 R2) | 0.0966 |
| ratio of the chosen counts | 0.0961 |
| predicted vref_2p0 | 2.0052 V |
| predicted supply current | 2.725 µA |
| Pelgrom estimate of σ/mean on vref_1p0, before and after widening | 0.692 % and 0.673 % |

The solver chose R1 of two strings of 6 units, R2 of 29 units, R3 of 30 units (taps at 3 and 15), M9 of 13 columns and M10 of 14 columns; on flat resistors it had chosen R2 of 28 units, R3 of 40 units, M9 of 9 and M10 of 11 columns. Widened for mismatch with k = 2, R1 is drawn as four strings of 12 units. R3 and R2 stay one string, because each unit of the kit's resistor body slows every bench on the extraction: with R3 also drawn as two strings of 80 units with taps at 8 and 40 (estimate 0.633 %), the clean-clone CI run of d13cd97 passed but took 3611 s on 2 cores, past its hour, and R2 twice as wide took only 0.008 % more off the estimate for 84 more units. The terms of the estimate before and after widening are listed below, largest first after widening.

| Term | Before | After |
|---|---|---|
| M3/M4 threshold | 0.348 % | 0.348 % |
| R3 below the 1.0 V tap | 0.323 % | 0.323 % |
| M1/M2 mirror | 0.304 % | 0.304 % |
| M9/M7 mirror | 0.238 % | 0.238 % |
| M10/M2 mirror | 0.232 % | 0.232 % |
| R2 | 0.123 % | 0.123 % |
| R1 | 0.187 % | 0.093 % |
| M6 threshold | 0.027 % | 0.027 % |
| M5/M2 mirror | 0.025 % | 0.025 % |
| total | 0.692 % | 0.673 % |

300 mismatch samples of the extraction at tt (`signoff sim signoff/ref3tap.toml dcop --samples 300`) on the sizes before the resistor coefficient gave σ/mean 0.673 % before the widening, against the estimate of 0.699 %, and 0.610 % with R1 widened, against 0.678 %; 300 samples leave a spread of about 8 % at 95 %, so the estimate held within about 10 % (Design review of ref3tap, section 11, row 5). The sizes of now were not run with 300 samples. The one step is R1 (0.673 %, 497 µm² of body more). The target of 0.6 % is missed: the next steps would be R3, R2 and R3 again (0.613, 0.603 and 0.591 %, 4 513 µm² of body more), and with every resistor term at zero the estimate keeps 0.570 %, so the rest lies in M3/M4 and the mirrors. The bias resistors follow from the margin rule: RB2 of 8 units with pbo at 7, RB3 of 11 units and RB7 of 8 units with pco at 7. The least margins at 2.5 V are given below.

| Device | Least margin | Where |
|---|---|---|
| M1, M2, M5 | 67.3, 68.7, 67.5 mV | sf, −40 °C |
| M10 | 56.6 mV | sf, −40 °C |
| M3, M4 | 55.4, 56.0 mV | fs, −40 °C |
| M7 | 61.7 mV | sf, 125 °C |
| M9 | 53.4 mV | sf, 125 °C |
| M10C | 71.2 mV | fs, 125 °C |
| M9C | 96.8 mV | fs, 27 °C |
| M1C, M5C, M3C | 138.2, 252.5, 208.9 mV | fs −40 °C, fs −40 °C, sf 125 °C |
| M2C, M7C, M4C | 575.3, 593.0, 907.9 mV | fs 125 °C, fs 125 °C, sf 125 °C |

The output stack is the tightest: one unit more of pbo gives M10 14 mV more and takes the same from M10C, whose least margin lies at another corner. The written netlist gives 2.0038 V on vref_2p0 in an ngspice operating point at tt against the predicted 2.0034 V. The swept search of doc/ratio_sweep.md puts the least box temperature coefficient at a ratio of 0.0922 (36.8 ppm/°C on the schematic at tt), where the chosen counts give 0.0877 and 94.5 ppm/°C. The Eq. 21 ratio of 0.0883 lies 4.2 % below the swept best, inside the 15 % of the proof, but the box coefficient is steep there (section 9).

### 6.2 Gates of the mux

`cuttap mux` sweeps one finger of nfet_g5v0d10v5 and one of pfet_g5v0d10v5, 5 µm wide, at each gate length of 0.5, 0.6, 0.8 and 1.0 µm, at the five process corners (tt, ss, ff, sf, fs), both ends of `--vdd` and both `--tmin` and `--tmax`: 20 ngspice runs. In each run the input steps over `--vin` in 36 steps with the gate on at the rails, and the conductance of a finger is the change of its current when its drain moves 1 mV above the input, with its source on the input as in the cell, so the drain junction drops out. At `--tmax` each finger is also held open, once for each tap with out at the far end of the input range (0.2 V against 2.0 V, 1.0 V against both ends, 2.0 V against 0.2 V), and its current into the tap is read with the junctions that the layout draws. A gate of kn NMOS and kp PMOS fingers is then the sum of its fingers, because the netlist writes each finger as its own instance.

The taps are high-impedance (up to about 1.3 MΩ), so the choice weighs leakage first, on-resistance second and gate area last. Every pair of lengths and every count from 1 to 16 fingers of each device is tried. A gate is kept when its largest leakage over every corner, supply and tap is at most `--leak` and its worst on-resistance over every corner, supply, temperature and input is at most `--ron`, and among those the least gate area wins, because the charge that a gate puts on the taps at a select change grows with W × L. Where none meets both, the least on-resistance among those that meet the leakage is written with a warning. The defaults of 4.5 kΩ and 0.9 nA lie 10 % inside the specification's 5 kΩ and 1 nA, to leave room for the wiring of the extraction, the test current of the bench and the grid of the input. The decoder's devices are fixed: NMOS of W 1 µm and PMOS of W 2 µm, both at L 0.5 µm.

`make mux` at commit 93c7d03 chose 9 NMOS and 16 PMOS fingers of 5 µm at L 0.5 µm, 62.5 µm² of gate for each input, in 20 ngspice runs of 15.6 s on 8 cores. Its worst figures at each supply and temperature are given below.

| Supply | Temperature | Worst on-resistance | Where |
|---|---|---|---|
| 2.5 V | −40 °C | 4.410 kΩ | ss, input 1.35 V |
| 2.5 V | 125 °C | 0.475 kΩ | ss, input 1.45 V |
| 5.5 V | −40 °C | 0.040 kΩ | ss, input 1.80 V |
| 5.5 V | 125 °C | 0.065 kΩ | ss, input 1.60 V |

The largest leakage into a tap is 0.642 nA at 2.5 V and 0.744 nA at 5.5 V, both at sf and 125 °C, from the 2.0 V tap with out at 0.2 V and from the 0.2 V tap with out at 2.0 V. Both devices are weakly on near an input of 1.3 V at 2.5 V, and the PMOS count sits at its bound of 16 fingers, the largest device that the layout draws as one part.

## 7 Layout

### 7.1 Arrays

The matched groups are drawn as arrays, listed by the `[[array]]` tables of the sizing file. Each table names its devices, a pattern (centroid or interdigitated) and the ring net, which must be the body of every device in it. ref3tap has the eight arrays below, each cascode array beside the array of its mirror.

| Array | Devices | Pattern | Form | Ring |
|---|---|---|---|---|
| m3_m4 | M3, M4 | centroid | grid, 5 rows | P+ on vss |
| m3c_m4c | M3C, M4C | centroid | grid, 2 rows | P+ on vss |
| m9_m10 | M9, M10 | centroid | stack, 3 strip columns of 9 | N+ on vdd |
| m9c_m10c | M9C, M10C | centroid | grid, 1 row | N+ on vdd |
| m1_m2_m7_m5_m14 | M1, M2, M7, M5, M14 | interdigitated | stack, 3 strip columns of 14 | N+ on vdd |
| m1c_m2c_m7c_m5c_m14c | M1C, M2C, M7C, M5C, M14C | interdigitated | grid, 2 rows | N+ on vdd |
| m6_m8 | M6, M8 | interdigitated | grid, 1 row | P+ on vss |
| m4d_m8d_md1_mz1_mz2_mz3 | M4D, M8D, MD1, MZ1, MZ2, MZ3 | interdigitated | grid, 3 rows | P+ on vss |

An array of single transistors is a grid. A slot holds two fingers when every unit count of the array is even and one finger otherwise. The slots stand in the number of rows, dividing the slot count and odd where the count is odd, that brings the array nearest to a square once the channel tracks of each row are counted, and every row ends in a dummy unit of one finger at each side. An array of series columns is a stack. Each column is one strip whose fingers are its stages, with the inner stripes left unconnected. The strips stand one above the other in one strip column or more, with a dummy column at the bottom and the top of each; a stack takes the fewest strip columns that keep it no taller than the tallest grid, and every second strip column is turned by 180°, so that two strip columns share one channel of drain and gate lanes.

The slots are filled with central symmetry: a slot and the slot mirrored through the centre of the array hold the same device. A device with an odd slot count takes the centre, and the pairs are dealt in turn to the device furthest behind its share, so the devices interleave. Where two devices of a centroid array both have an odd count, as M9 and M10 with 9 and 11 columns, the centre holds a dummy and three slots of each device stand balanced around it, so both centroids still fall on the centre. The pattern is worked out from the unit counts of the sizing file each time, so it follows `cuttap size` when the counts change. The pattern of M9/M10 is given below as drawn, top row first, with D for a dummy.

```
D   D   D
M10 M9  M10
M9  M10 M9
M10 M10 M9
M9  D   M10
M10 M9  M10
M9  M10 M9
M10 M9  M10
D   D   D
```

Each array sits inside one closed tap ring tied to its ring net: P+ for NMOS, and N+ inside one nwell for PMOS. The kit allows no diffusion further than 15 µm from a tap, so a tap rung crosses the ring between rows or strips wherever a diffusion would otherwise lie more than 14 µm from the last tap. A rung may also stand between a row and the tracks below it, under the first row too, because a W 10 µm unit with many tracks below it is taller than that distance. The units are drawn by the kit's generator without rings of their own. Inside the ring only metal 1 and metal 2 are used. In a grid, stripes drop and gates rise in metal 1 to metal 2 tracks in the channels between the rows, and the tracks end on metal 1 verticals right of the ring. In a stack, each strip leaves at its source end, its drain end and its gate bar in metal 1, onto metal 2 verticals left and right of the ring. The capacitors ride on the stacks: each, largest first, is placed along the top of the stack with the most room left, its metal 3 plate just inside the ring, so C1, C2 and C3 lie over the two stacks.

Dummies are real devices with every terminal on the ring net. The netlister writes them after the devices, under a comment `* dummies of ARRAY`, as `Xdummy_ARRAY_K`: one finger of the array's unit for a grid, and a whole column `Xdummy_ARRAY_K_s1` to `_sN` for a stack, whose inner nodes are on the ring net too, as the layout joins the inner stripes of a stack dummy to its end stripes; a floating inner node is held only by the leakage of off devices. LVS drops such shorted dummies on both sides. Each series column has inner nodes of its own (`m9_2_s1` is the first inner node of the second column of M9). Resistor strings keep one dummy unit at each end with both heads on vss.

### 7.2 Placement and routing

The other devices are drawn by the generator with a guard ring of their own. A series column outside an array (N1) is drawn as devices of at most four stages. The parts are placed in groups: each array is followed by the cascode arrays whose sources its drains feed, and the resistors, the bias resistors among them, stand together. The groups stand on shelves, by decreasing height, each in the first shelf with room for it, and short parts stack in columns inside a shelf. The row width is the one between 200 µm and 800 µm that gives the least bounding area. Every terminal rises in metal 2 to a metal 3 track of its net in the channel above its row. The top part of a column uses the channel above the shelf, and a part under it a channel of its own, whose tracks reach a metal 4 riser right of the column that climbs to the shelf's channel. A net that reaches more than one shelf, and every pin, gets a metal 4 spine that joins its tracks, and the pins are labelled on their spines. A gate shorter than about 0.9 µm leaves no room for a metal 2 lane between the lanes of its stripes, so a metal 1 bar joins its gate contacts above the stripes and carries one gate lane right of the last stripe. `cuttap tile` prints the area of the cell split by group.

The nets that follow vdd in the mirrors (pb, pbc, pbo, pc, pcc, pco and the PMOS sources) carry capacitance to vss and to nets that sit near vss. At 1 kHz the supply drives current through it, the diodes M2 and M7 carry that current, and the PTAT loop and the output mirrors multiply it into the taps, so vref_2p0 takes twice the ripple of vref_1p0. On the extraction of dca47d7 at fs, before C3, 1 nA at 1 kHz into pb moves vref_2p0 by 6.2 mV, into x4 by 6.1 mV and into pc by 3.1 mV (runs by hand of the psrr deck with the supply quiet and the current fed in). The gate nets are routed with vdd as a shield: in each channel they take the lowest tracks, each between two vdd tracks, under a metal 4 strip of vdd, with vdd guard wires beside their metal 2 stubs, and their risers and spines stand between vdd risers and spines. The nwell of the PMOS arrays reaches under their lanes. Inside the grids the tracks and verticals stand in the order vdd, the gate nets, the PMOS sources (x1, x2, x5, x7, x14) and then the other nets, so a gate net has only vdd, another gate net or a net that follows vdd beside it. In Magic's extraction only vdd beside a wire and nwell below it take capacitance from vss; the metal 4 above changes nothing. About 27 fF of pb is the gate of its PMOS fingers (0.435 fF for each W 4 µm, L 20 µm finger), which no routing removes. `python3 studies/shield_caps.py` sums the extracted capacitance of each of these nets, all its fragments included, to vss, to the signal nets that do not follow vdd and to vdd, and exits with status 1 where the sum of the first two reaches 50 fF. The rest is inherent in the cascodes, whose gates follow vdd while their drains sit near vss (M10C, M9C, M1C, M5C) or whose gate z sits near vss while their drains follow vdd (M4D, M8D), and without C3 vref_2p0 read −34.7 to −38.8 dB. C3 feeds the current that these capacitances draw from the pb nets into x4 from the supply. x4, the drain of M4, carries the branch current of pb, so an injection there has nearly the same effect on the taps as one into pb, and M2 no longer carries it. x4 and not y4 takes it because y4 floats between the cascodes while the supply lies near 0.3 V: C3 on y4 carried it with the slow ramp of the startup bench, which crawled at 0.2 µs a step at fs with high passives and 125 °C, and M4 holds x4. The plate of C3 is the one that leaves the least ripple on vref_2p0 at the worst of the five corners on the extraction, and from 295 to 459 fF the worst corner stays at −44.2 dB or better (runs by hand of the psrr deck of `signoff sim` on the extraction of 39028ca, with C3 scaled in the extracted netlist). The bottom plate, on metal 3 over an array, is x4, and the top plate vdd. At −40 °C and 3.3 V the three diodes of the z branch leave M14 and M14C in triode, so their gate capacitance ties pb and pbc to z, and PSRR there is not held by C3 (section 9).

tapmux3 is drawn by the same compiler from sizing/tapmux3.toml, with the nine pins on metal 4 spines.

### 7.3 Layout check

`cuttap layout-check CELL` reads the GDS and the sizing file and checks every array. The array must lie inside a closed ring of the right type (every unit inside a hole of one merged tap shape) whose net carries the ring net's label, and every row of a grid, or the column of a stack, must begin and end in a dummy whose gate and end stripes are on the ring net. In an array whose pattern is centroid, the centroids of its devices, taken over the boxes of their units, must agree within 0.1 of the unit pitch in both axes. The end columns of every resistor array must have both heads on the substrate net. The check runs in KLayout through $PYTHON_EXE, `make layout-check` runs it on ref3tap, and `.ci/run` runs it on the built layout.

## 8 Verification

The benches are plain ngspice decks in benches/. `signoff` runs them on the extracted netlist at the corners of the specification and holds each figure against its row. The dcop bench prints idd_ua, v0p2, v1p0, v2p0 and tap_error_pct, the worst of the three taps against its target. The kit's resistor body lets Newton settle on false solutions, so the bench starts from nodesets at the three tap targets and at the usual bias of the inner nets (pb, pbc, pc, pcc, ng, ngc, r1t, r2t, n6, x3, x4, z, x8 and y4), and where Newton fails it takes three spice3 gmin steps. The dynamic gmin stepping of ngspice, and noopiter, which starts every solve with it, can overflow a power in the kit's resistor body, and sign-off voids a run on that error. It accepts an operating point only when vref_1p0 is at least 0.5 V, the taps are ordered between the rails and keep the ladder's 3 : 15 : 30 within 5 %, the inner nets pb, pbc, pc, pcc, ng, ngc, n6 and z lie within the rails, r1t and r2t lie above vss and the cell draws current from vdd. A state of several times the working current keeps the taps in order and in ratio, with r2t below vss, and one mismatch sample on an extraction drew −23 µA with every tap in place. Where the first operating point fails that check, a second one starts from a transient power-up. Where both fail, the end of a 400 µs power-up from 0 V counts, if it passes the same check and no tap moved by more than 10 ppm over its last 100 µs, and otherwise every figure prints as failed. At ss_rhigh, −40 °C and 3.3 V both operating points of the extraction held every tap in place with 13.9 µA flowing back into vdd, and the power-up found the working point, which draws 2.1 µA (Design review of ref3tap, section 12, row 1). The tempco bench holds every point of its sweep to the same check, the sign of the supply current included. Their arithmetic is tested on stand-in cells in tests/cases/.

Six more benches judge the binding rows of ref3tap and the project's rows on the supply, and the table below lists them. They solve with KLU, which solves the extracted netlist several times faster than Sparse (the first 30 µs of a ramp to 2.5 V at tt and 125 °C took 16 s against 129 s). The tempco and psrr benches start from the nodesets of the dcop bench; the line, startup, upset and stability benches power the cell up from 0 V with every net at 0 V, which is exact with the supply at 0 V and needs no operating point.

| Bench | Analysis | Figures |
|---|---|---|
| tempco | DC sweep of temperature from −40 °C to 125 °C in 5 °C steps, 34 points | tc_ppm, (Vmax − Vmin) / (Vmean × 165 °C) of vref_1p0, and tc_0p2_ppm and tc_2p0_ppm of the other taps |
| line | transient: vdd holds 2.5 V for 1 ms, rises to 5.5 V in 15 ms, holds 1 ms, falls to 2.5 V in 15 ms and holds 1 ms; the taps are read at 31 supplies from 2.5 V to 5.5 V on both ramps | reg_pct_per_v, (Vmax − Vmin) / (Vmean × 3.0 V) of vref_1p0 over the means of the two readings, the same for the other taps, and headroom_pct, 100 × \|V(2.5 V) − V(3.3 V)\| / V(3.3 V) of vref_2p0 |
| psrr | checked operating point, then AC with 1 V on vdd from 10 Hz to 1 MHz | psrr_1k_db, 20 log10(\|v(vref_1p0)\| / \|v(vdd)\|) at 1 kHz, and the same at 100 Hz and 10 kHz and for the other taps at 1 kHz |
| startup | a 10 µs ramp from 0 V with 500 µs after it, then a 10 ms ramp with 1 ms after it | settle_us, the latest tap to enter its 1 % band and stay, counted from the end of the fast ramp; dead, 1 where a tap ends the slow ramp below half its target |
| upset | one power-up to vdd held 200 µs, then a drop-out of vdd to 0 V and one to 1.0 V for 10 µs with 1 µs edges, and a fall to 2.5 V held 200 µs with a 1 µs step back, each followed by 200 µs | upset_dead, 1 where a tap ends a case more than 1 % from its settled value before the cases, or that value lies more than 10 % from its target; upset_settle_us, the latest time after a disturbance from which every tap stays within 1 % of that value, with the time of each case |

The tempco sweep carries each solution on to the next temperature, so it follows the branch on which it started, and every point is checked as the dcop bench checks its one point. A point that fails is solved again from its good neighbour: the 17 stored nets of the neighbour (the taps and the inner nets of the nodesets) hold the operating point of a transient at the failed temperature through .ic, must equal their stored values at its start, and are released for 300 µs, whose end must pass the check with every tap within 10 ppm of its value at 250 µs. A point that is not found prints every figure as failed, and the bench prints points_solved_again. The line bench reads its taps on a slow ramp instead, because a DC sweep of vdd needed gmin stepping at every supply above 3.2 V (about 7 s a point on the extraction) and voided runs with the overflow above. At 0.2 V a millisecond each reading is reached from the one before it, the mean of the rising and falling readings cancels the lag of the slow nets, and the 1 ms holds let every net settle at the ends. Every one of the 61 readings is checked as the dcop bench checks its point, and where one fails every figure prints as failed. At tt on the extraction the ramp gave 0.0560 %/V at both 0.1 and 0.2 V a millisecond with a 1 PΩ shunt (runs by hand of the line deck), against 0.0558 %/V from a DC sweep; 0.2 V a millisecond halves the run. The psrr bench checks its operating point the same way, and the AC analysis solves its own from the same start with the same options, so it lands on the point that was checked.

The start-up figures judge each tap against its target, never against the end of the same run alone, because a dead loop settles too. The band of settle_us lies around the mean of the last 100 µs. A tap whose mean lies more than 10 % from its target, or that leaves its band anywhere in those last 100 µs, gives the run length of 500 µs, and the crossing of the band is interpolated between samples. The fast run goes on 500 µs past its ramp, more than twice the 200 µs of the row. Every power-up opens with a step to 0.3 V in 1 ns, below the threshold of every device, because at 125 °C ngspice needs about 20 Newton iterations a step while the supply lies under about 0.3 V: the first start-up run took 248 s at tt on the extraction with an opening step of 50 mV in 10 ns and 45 s with this one, and settle_us moved by 0.3 µs (runs by hand of the start-up deck of `signoff sim`). Magic's resistance extraction is not repeatable: two extractions of the same layout gave 26 691 and 26 684 resistors, so each sign-off run solves a slightly different network, and a power-up that one extraction survives can land on another in a state of the kit's resistor body outside the rails (r2t at −0.93 V and vref_1p0 at 2.75 V on a 5.5 V supply in one CI run). Every bench puts a large resistance from each net to ground (ngspice's rshunt), which keeps the matrix from going singular where a resistor body's inner nodes float; without one, a Newton step overflowed the body at ss_rhigh. The benches that power the cell up (line, startup, upset, stability, select) take 1 TΩ, because with 10 TΩ or 1 PΩ runs of the upset bench at sf, −40 °C stopped with a time step too small or ran off to hundreds of kilovolts on the resistor bodies, and with 1 TΩ 75 power-up runs on the extraction did neither. Its leakage from the many nodes of the ladder moves the taps by about 0.15 % (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to 0.130 %/V at tt, a bias against the design. The dcop, tempco and psrr benches take 1 PΩ, which moves the taps by microvolts. So the line, startup, upset and stability benches check that each probed net (the taps, pb, pbc, pc, pcc, ng, ngc, r1t, r2t, n6 and z) lies within 0.1 V of the rails where they judge, and run again where one does not, four runs at most; they print attempts. Every run of the line bench takes trtol = 1 instead of ngspice's 7, which took about a quarter more time on the deck below; the other power-up benches keep 7, to hold CI within its hour, because trtol = 1 made the start-up runs about 1.7 times as long. Each run after the first halves the largest step, and the second also cuts reltol from 1e-3 to 1e-4, so that each new run takes another and more accurate path. The upset bench and the fast run of the startup bench take reltol = 1e-4 and steps of at most 1 µs from their first run, and their later runs halve the step alone, because an ngspice error voids a run whatever its retries give. With 1e-3 and 2 µs the first upset run stopped with a time step too small at sf, −40 °C, 5.5 V in the CI run of 635fc75, and in 3 of 28 runs by hand at sf from −40 °C to −30 °C and 5.0 V to 5.5 V; with the new settings none of 68 stopped, those 28 and every corner at −40 °C, −35 °C, −30 °C and 125 °C and at 5.3 V and 5.5 V, each in about twice the time. The fast start-up run stopped so at fs, −35 °C, 2.5 V, in 1 of 40 runs by hand at every corner at −40 °C, −35 °C, 120 °C and 125 °C and at 2.5 V and 2.6 V, and with the new settings in none of the same 40, each whole run in about 1.5 times the time (`signoff sim` of both benches at 635fc75 and on copies with the new settings). Each run of the startup bench stops at once where a probed net lies 10 V outside the rails, where no net of the cell can be, and counts as outside them: without the stop, the slow run at tt, 120 °C, 2.6 V ran off at 2.95 ms, with vref_0p2 at 150 kV and vref_1p0 at −12 kV, and crawled in steps of about 2 ns until sign-off gave it up after 30 minutes (the same runs, and runs by hand of its deck); its slow run alone, with the stop, stopped at 2.89 ms with pc below −10 V after 29 s (a run by hand of that run's deck from the `signoff sim` at 635fc75, cut to the slow run, with the stops of 5e01008 added). The line, upset and stability benches have no such stop yet. On one extraction at sf, −40 °C, 5.5 V the upset run with the default trtol and steps of at most 2 µs sent r1t to 4.3 kV when the start-up device kicked ng at 14 µs, while runs with 1.5 µs, 1 µs, trtol = 1, reltol = 1e-4 or the trapezoidal rule stayed on the working branch (runs by hand of the deck of a `signoff sim` of d03b006). On the extraction of the widened resistors the line run at tt, −40 °C with the default trtol stopped with a time step too small at 49 µs, an ngspice error that voids the run whatever its retries give, and ran clean with trtol = 1, reltol = 1e-4 or vntol = 10 µV in about the same time (runs by hand of the deck of a sign-off run by hand of the working tree that widened the resistors). The line bench checked r1t, r2t and the taps only against vss until then, so such a state was judged and failed instead of being run again; it now holds them against both rails from the first hold on. A state inside the rails is judged as it is, so a dead or stuck loop is never run again. The slow ramp rises by 0.25 mV/µs, so a start-up that works only on a fast edge ends dead there.

The arithmetic of the four benches is tested on stand-in cells in tests/cases/ whose answers are worked out by hand in the tests: taps that rise and fall with temperature and supply, sines whose extremes lie inside the sweep, 150.5 ppm/°C, 0.301 %/V, −39.9 dB and 200.5 µs just past the rows and the same just inside, a point that fails twice at either end and in the middle of a sweep, a latched stand-in whose sweep lands in a false state at every point and whose power-up finds the true one, the latest tap in both orders, a tap that ends at 0.49 and 0.51 of its target, a tap ending 11 % off or ringing, an inner net 0.09 V inside and 0.11 V outside the rails, which must be judged once and run four times and fail, an inner net of the startup bench 9.99 V and 10.01 V outside the rails in either run, which must run to the end and stop at once, r1t and vref_2p0 0.11 V above the supply and r1t 0.09 V above it on the line bench, and a dip just before and just after the first hold of the line ramp, and a missing net or pin, which must fail. The upset bench is tested the same way on a stand-in whose taps follow the supply through known lags and latch 1 % off after a drop-out, with the latest tap and the latest case in both orders.

The project adds rows of its own to the specification. tap_accuracy holds tap_error_pct to 2 % at tt. low_supply_headroom holds headroom_pct of the line bench to 0.3 % at every corner at −40 °C, 27 °C and 125 °C, because the line row is judged at 27 °C alone and the tempco row at 3.3 V alone, so neither sees the output stack leave saturation at 2.5 V. upset_recovery holds upset_dead to 0 at every corner at 5.5 V, −40 °C and 125 °C, where a glitch could leave st low with pb far under vdd. ctat_stability holds the peak-to-peak of r2t, printed by the stability bench over the last 50 µs of a 200 µs power-up, to 1 mV at every corner at 5.5 V, where the review of C2 found the least phase margin, and at −40 °C, 27 °C and 125 °C, because the loop through M6 and M8 oscillates without C2. Without C2 the wiring that the arrays put on n6 steadies the loop at 27 °C, but not at −40 °C (Design review of ref3tap, section 8, row 7). The cascoded loop no longer oscillates without C2 on the extraction, but it rings: after a step of the supply from 5.5 V to 5.4 V in 0.1 µs at 200 µs, r2t crossed its final value 20 times at tt, −40 °C without C2 and never with it (runs of `signoff sim` on the committed tree and on a copy without C2). So ctat_ringing holds r2t_ring, the count of such crossings between excursions above 5 % of the largest, to 2 at every corner at 5.5 V, −40 °C, 27 °C and 125 °C; a second-order loop with 45° of phase margin gives two. Ten planted faults are patches under tests/faults/ that `signoff` applies to a copy: ladder_short joins two taps in the layout and must fail LVS, resistor_spacing draws a resistor body 0.2 µm from an array and must fail DRC, c2_removed takes C2 out of the sizing file and must fail ctat_ringing, c3_removed takes C3 out of it and must fail psrr_1k_2p0, kt_sign flips the sign of KT in the solver, so the ratio test must fail with the solver's fixed message, and dummy_removed leaves out the left dummy of the bottom row of M3/M4, so the layout check must fail. Four design faults edit the sizing file and rebuild netlist and layout with `make netlist tile`, so LVS still passes and the row makes the catch. m4_one_unit cuts M4 to the 16 units of M3 and must fail tap_accuracy: the taps settle at 0.58 of their targets at tt (`signoff sim` of the dcop bench on a patched copy), and one dcop run takes the place of five tempco sweeps. n1_wide (one N1 of W 10 µm, L 1 µm) stands as two entries, n1_wide_current, which must fail supply_current, and n1_wide_line, which must fail line_regulation. startup_disabled takes P2 out and must fail no_dead_state_cold, the project's row that judges startup.dead at −40 °C alone: without P2 the loop stayed dead at −40 °C at all five corners and started through leakage at 125 °C at all five (Design review of ref3tap, section 9, row 5), and one of those slow hot starts took 13 minutes of processor time in the clean-clone CI run of b1c023a, against 1 to 2 for the others, which put that run past its hour. The five runs of the row are five of the ten that no_dead_state makes in the spec stage. z_cut drains M14C into its own source, so the z branch carries no current and the loop runs on the start-up device P3 or not at all; it must fail supply_current. It was first pointed at tap_accuracy, which caught it in the CI run of f838861 but not in the one of d03b006: on a patched copy the first mismatch sample at tt drew 17.7 to 19.2 µA with the taps 1.8 % high, within the 2 % of tap_accuracy, and at tt, 5.5 V and 125 °C no operating point passed the check of the dcop bench (`signoff sim` of the dcop bench on three extractions). At 5.5 V and 125 °C, where supply_current is judged, no operating point passed that check at tt, ss_rhigh and ff_rlow either, and the cell drew 20.9 µA at fs and 20.5 µA at sf, against 2.68 to 3.56 µA for the normal cell.

Three benches judge tapmux3. mux_ron holds a copy of the cell for each selected input, sweeps that input from 0.2 V to 2.0 V in 0.05 V steps with the other inputs at their tap voltages, draws 0.1 µA from out and prints ron_kohm, the worst drop divided by the test current over every input and point, with the worst of each input and the input voltage of the worst. On the first sizes, 1 µA read 1.8 % above a test current of 10 nA at ss, 2.5 V, −40 °C, in a run by hand on the schematic (Design review of ref3tap, section 7, row 1). A drop that is not positive or exceeds 500 kΩ times the test current comes from an open or wrongly decoded gate and prints every figure as failed. mux_leak holds four copies with every gate open, two by en low and two by code 11, each with out held at 2.0 V or 0.2 V and the taps on their own sources, and prints ileak_na, the largest current magnitude through a tap source. Three more copies with one gate on must carry more than 1 µA, so an out that reaches nothing can't pass as a cell without leakage. The select bench joins ref3tap and tapmux3 with 10 pF on out. From a power-up from 0 V held for 300 µs with code 10, the select steps every 250 µs through 01, 00, 10, 00, 01 and 10, and select_recovery_us is the longest time after a change for which any tap is more than 1 % off its value before the first change. An operating point from the nodesets of the dcop bench landed at tt on a state with every tap at 0.43 of its target on the extraction, hence the power-up. It integrates by Gear, because the trapezoidal rule rings from step to step on the stiff nets of the extraction, with steps of at most 2 µs, so the recovery, read from the last sample off the band, may read up to one step short. The arithmetic of the select bench is tested in tests/test_select_bench.py on stand-ins whose taps dip after each change and recover with known time constants: the recovery by hand, the latest tap in both orders, 103 µs and 99.5 µs either side of the row, a tap off until the next change, dead or low taps and a missing cell. The arithmetic of mux_ron and mux_leak is tested on behavioural stand-ins in tests/test_mux_benches.py, with known peaks at the ends and inside the range, 5.01 kΩ and 1.01 nA just past the rows, wrongly decoded gates, an out that reaches nothing and a missing pin. The project row select_recovery holds the select figure to 100 µs at every corner at 3.3 V. It is a stretch row for now, because it is not met at ss_rhigh (section 9). A sixth planted fault, decoder_overlap, decodes code 00 onto in1 as well as in0 in a copy of the tool, and the decoder test of tests/test_mux.py must fail.

The tool's own figures, which sign-off does not simulate again, are held against a second source by the tests in tests/test_proof.py and tests/test_mux_proof.py, run by `make test` and in CI. The table below gives each comparison and its limit.

| Figure of the tool | Second source | Limit |
|---|---|---|
| committed sizing file | the file that `cuttap size` writes from the default specification | equal |
| predicted currents of M1, M2, M5, M7, M9, M10, M14, the N1 leg and vdd | ngspice operating point of the written netlist at tt, 3.3 V, 27 °C | 10 % |
| Eq. 21 ratio | least box temperature coefficient of the swept search in doc/ratio_sweep.toml, which must have been run on the committed sizes | 15 % |
| denominator of Eq. 21 | T0 times the slope of VGS6 measured along the bias law | 5 % |
| Pelgrom estimate of σ/mean on vref_1p0 | 30 mismatch samples (seeds 1 to 30) of the written netlist in ngspice at tt | 35 % |
| r1, r2 and r3 of the paper's ladder | 65, 255 and 335 kΩ of the paper's Table 1 | 3 % |
| committed sizing file of tapmux3 | the file that `cuttap mux` writes with the arguments of `make mux` | equal |
| worst on-resistance of the mux at 2.5 V, −40 °C | ron_kohm of the mux_ron bench on the written netlist at the corner of the worst | 5 % |
| largest leakage of the mux | ileak_na of the mux_leak bench on the written netlist at the corner, supply and temperature of the largest | 20 % |

The Pelgrom limit allows for the spread of a σ from 30 samples (about 13 %) and still rejects an estimate that is half or twice the measured one. The comparisons themselves are tested just inside and just past each limit, and with garbled figures. The arithmetic of the swept search (box temperature coefficient, slope, the least and zero-slope ratios in both orders of the steps, and its check of each solution) is tested on hand-made curves in tests/test_ratio_sweep.py. The solver is tested on hand-made device tables whose PTAT current, Eq. 21 ratio and branch currents are worked out by hand in the test, and a threshold that rises with temperature must stop it with its fixed message.

Eight studies in studies/ are run by hand and gate nothing. crossings.py (`make crossings`) runs the dcop bench of ref3tap, at the case's supply and at 3.3 V where that is 2.5 V, and the mux_ron and mux_leak benches of tapmux3 at the cases of studies/crossings.toml: ss with high passives and −40 °C at 2.5 V and 5.5 V, ff with low passives at 125 °C and 2.5 V, fs at −40 °C and 125 °C and sf at 125 °C at 2.5 V, ss with low and ff with high passives at −40 °C and 125 °C and at 2.5 V and 5.5 V, fs with low and sf with high passives at −40 °C and 125 °C and 2.5 V, and the five sign-off corners at 3.3 V and 27 °C for comparison. resistor_tc.py (`make resistor-tc`) scales the drawn length of every res_xhigh_po unit of the extracted ref3tap, less the 0.0592 µm that the kit takes off for the heads, by 1 + tc1 (T − 25) + tc2 (T − 25)², with tc1 and tc2 of the kit's resbody model read from models_resistors.spice at the sheet resistance of the corner, and runs, with flat and with scaled units, the dcop bench at 12 temperatures from −40 °C to 125 °C at 3.3 V, at 5.5 V and 125 °C and at 2.5 V, −40 °C and 125 °C, the startup bench at 2.5 V, −40 °C and 125 °C and at 5.5 V, −40 °C, and the psrr and stability benches at −40 °C, at the five sign-off corners and at ss with low, ff with high and fs with low and with high passives. Before the runs it checks one unit at tt and 125 °C in ngspice against heads plus a scaled body worked out from units of 10 and 20 µm, within 0.5 %. Both read the extracted netlists that sign-off leaves in build/signoff/ref3tap/netlists (NETLISTS= names another folder, such as that of a `signoff sim` run of the dcop and mux_ron benches), compose each deck as sign-off does, with the kit's own parameter and corner files, run one ngspice thread in a folder of its own under build/studies/, and write doc/crossings.md and doc/resistor_tc.md, which name their commit and command. A run that ends in an ngspice error or prints no figure, and a figure that the bench prints as failed, are listed, never read as a pass, and each study exits with status 1 where a case misses, 2 where an input can't be read. Their arithmetic is tested in tests/test_studies.py. r2_ratio.py scales the units of R2 of the schematic netlist by 1.0, 0.95, 0.9 and 0.85 and prints the box coefficient of vref_1p0 from the same 12 dcop runs at the five corners, with flat and with scaled units, the first step toward a ratio that holds row 2 both ways.  stuck_state.sp sets a stuck start-up state with .ic (st low, pb a given drop under vdd, the taps near 0 V and the CTAT loop off) on the committed netlist and prints whether the loop leaves it (released, release_us, the current of P2 at the start and the end), with outside_rails_v to flag a run that landed on the negative branch of the kit's resistor body. shield_caps.py is described in section 7.2. ratio_sweep.py scales the unit length of R2 over 25 steps, sweeps the schematic netlist from −40 °C to 125 °C at tt and 3.3 V at each step, and writes the ratio of least box temperature coefficient and the ratio of zero slope at 27 °C to doc/ratio_sweep.toml and doc/ratio_sweep.md. ctat_loop.sp is a power-up transient that shows the swing of the CTAT loop at one corner. select_change.sp moves a 10 pF pin load from vref_2p0 to vref_1p0 through two ideal switches that stand in for the mux, and prints the peak of each tap and the time until all three are back within 1 %. The three decks must run under the same HSPICE compatibility as sign-off, as their headers say.

The rows that are not met or not built yet stand in `signoff/pending`, which `.ci/run` prints. The Design review of ref3tap (doc/design_review.rst) holds the review findings and what covers each.

## 9 Status

The figures below come from the clean-clone CI run of 39028ca (`.ci/run` with an empty HOME, pinned to 2 cores while five other cores ran the resistor study), which ended in SIGNOFF PASS in 3295 s: lock, rebuilt, LEF, LVS, DRC and extraction passed, all 18 gating rows passed in 2335 s, the 12 planted faults were caught in 928 s, and 837 tests passed beside sign-off. The study's load slowed every bench by a quarter to two fifths against the clean-clone CI run of d1e7e17 (2584 s), the mux benches, which C3 does not touch, as much as the others. The line and headroom figures carry the bias of the 1 TΩ shunt (section 8), about 0.07 %/V on line at 27 °C. Sign-off simulates every resistor flat, because ngspice drops the temperature coefficient of the res_xhigh_po body (section 6.1), so three rows give beside the sign-off figure the figure with the kit's coefficient from the resistor study of 39028ca (Resistor temperature coefficient in ref3tap, section 2), whose box coefficient is read at 12 temperatures in 15 °C steps. Since 5bf1d7d the upset bench and the fast start-up run take reltol = 1e-4 and steps of at most 1 µs (section 8); in the clean-clone CI run of 5bf1d7d, likewise pinned to 2 cores but beside runs by hand on the other cores, sign-off passed in 3145 s (18 rows in 2167 s, 12 faults in 950 s), settling read 51.5 to 76.6 µs (ss_rhigh, 125 °C), and every upset run ended in one attempt, with upset_settle_us from 30.7 to 54.7 µs.

| Row | Condition | Figure | Limit |
|---|---|---|---|
| supply_current | all five corners, 5.5 V, 125 °C | 2.89 to 3.84 µA (ff_rlow) on flat resistors; 3.62 to 4.66 µA (ff_rlow) with the coefficient | at most 10 µA |
| tempco_1v0 | all five corners, 3.3 V, −40 °C to 125 °C | 45.9 to 88.3 ppm/°C (ss_rhigh) on flat resistors; 80.0 to 110.9 ppm/°C (ff_rlow) with the coefficient | at most 150 ppm/°C |
| line_regulation | all five corners, 27 °C | 0.124 to 0.145 %/V (sf), with the shunt's bias | at most 0.3 %/V |
| line_regulation_0p2 | all five corners, 27 °C | 0.125 to 0.146 %/V (sf), with the shunt's bias | at most 0.3 %/V |
| line_regulation_2p0 | all five corners, 27 °C | 0.124 to 0.145 %/V (sf), with the shunt's bias | at most 0.3 %/V |
| psrr_1k (vref_1p0) | all five corners, 3.3 V | −72.4 to −56.5 dB (fs) | at most −40 dB |
| psrr_1k_0p2 (vref_0p2) | all five corners, 3.3 V | −86.3 to −70.5 dB (fs) | at most −40 dB |
| psrr_1k_2p0 (vref_2p0) | all five corners, 3.3 V | −65.5 to −51.0 dB (fs) | at most −40 dB |
| settling | all five corners, 2.5 V, −40 °C and 125 °C | 49.6 to 76.9 µs (ss_rhigh, 125 °C) | at most 200 µs |
| no_dead_state | all five corners, 2.5 V, −40 °C and 125 °C | 0 at every point | 0 |
| no_dead_state_cold | all five corners, 2.5 V, −40 °C | 0 at every point | 0 |
| mismatch_1v0 | tt, 30 samples | σ/mean 0.551 % | at most 1 % |
| tap_accuracy | tt | 0.29 % | at most 2 % |
| ctat_stability | all five corners, 5.5 V, −40 °C, 27 °C and 125 °C | 0 to 0.0062 mV | at most 1 mV |
| ctat_ringing | all five corners, 5.5 V, −40 °C, 27 °C and 125 °C | 1 at every point | at most 2 |
| low_supply_headroom | all five corners, −40 °C, 27 °C and 125 °C | 0.088 to 0.139 % (ss_rhigh, −40 °C), with the shunt's bias | at most 0.3 % |
| upset_recovery | all five corners, 5.5 V, −40 °C and 125 °C | 0 at every point | 0 |
| line_regulation_extremes (stretch) | all five corners, −40 °C and 125 °C | 0.118 to 0.212 %/V (sf, 125 °C), with the shunt's bias | at most 0.3 %/V |
| tempco_1v0_tt (stretch) | tt | 66.9 ppm/°C on flat resistors; 93.5 ppm/°C with the coefficient | at most 60 ppm/°C |
| area (stretch) | layout of ref3tap | 72 255 µm² | at most 30 000 µm² |
| select_recovery (stretch) | all five corners, 3.3 V | 82.3 to 111.8 µs (ss_rhigh) | at most 100 µs |
| mux_on_resistance (stretch) | all five corners, 2.5 V and 5.5 V, −40 °C and 125 °C | 0.094 to 4.489 kΩ (ss_rhigh, −40 °C, 2.5 V) | at most 5 kΩ |
| mux_off_leakage (stretch) | all five corners, 2.5 V and 5.5 V, 125 °C, every gate open, out held at 0.2 V or 2.0 V | 0.131 to 0.725 nA (sf, 5.5 V); out must be left open or held between 0.2 V and 2.0 V, because held below 0.2 V, at vss for example, the open gates leak from the taps far beyond the row and pull them down (up to 25.9 nA at sf, section 1) | at most 1 nA |

The clean-clone CI run of 367c998, on the sizes before the resistor coefficient, ended in SIGNOFF PASS in 2688 s on 2 cores, with the other cores busy with the studies: spec 1821 s, faults 842 s, 819 tests. There tempco_1v0 read 79.2 to 123.0 ppm/°C, psrr_1k −40.8 dB at fs, σ/mean 0.59 %, select_recovery 148.3 µs and the area 70 921 µm².

PSRR at 100 Hz was −60.2 (fs) to −63.7 dB in the CI run of fd2d8bf, so the path from vdd is capacitive, 20 dB a decade below 1 kHz. Without C3, as the fault c3_removed draws it in the run above, vref_2p0 reads −38.8 to −34.7 dB (fs) at 1 kHz. The extracted capacitance of the mirror gate nets to vss is pb 41.0, pbc 30.5, pbo 4.0, pc 15.3, pcc 14.5 and pco 5.5 fF, and to vss and the nets that do not follow vdd together pb 78.6, pbc 53.6, pbo 10.6, pc 31.8, pcc 45.0 and pco 11.3 fF (`python3 studies/shield_caps.py` on the extraction of a copy of the working tree). In the CI run of 6a54c69 line regulation at −40 °C was 0.119 to 0.141 %/V and at 125 °C 0.167 to 0.206 %/V, with the shunt's bias. In the CI run of fd2d8bf the upset bench settled within 1 % 8.6 to 44.1 µs after each case, and upset_settle_us lay between 21.5 and 44.1 µs. The least saturation margin of the output pair at 2.5 V is given by the tool on the schematic (section 6.1): M10 56.6 mV at sf, −40 °C and M10C 71.2 mV at fs, 125 °C.

The area of ref3tap is split below by group, from the report of `cuttap tile` on the sizes of 39028ca (331.6 × 216.7 µm). Each group is the sum of the boxes of its parts, and routing and spacing is the rest of the box. Before the widening the resistors took 3 778 µm² and routing and spacing 26 983 µm², in a box of 204.4 × 317.7 µm.

| Group | Area |
|---|---|
| PMOS: stacks and grids of the mirrors and cascodes, P1, P2, P3 | 23 840 µm² |
| NMOS: grids of M3/M4, M3C/M4C, M6/M8, the upper cascodes and z diodes, N1 | 12 541 µm² |
| resistors R1, R2, R3, RB2, RB3 and RB7 | 4 593 µm² |
| MIM (C1, C2 and C3 plates, over the stacks) | 0 µm² (2 414 µm² of plate) |
| routing and spacing | 30 879 µm² |

In the run above c3_removed was caught by psrr_1k_2p0 at all five corners and c2_removed by ctat_ringing (5 to 35 crossings at all 15 points). In the CI run of 6a54c69 c2_removed was caught by ctat_ringing (4 to 28 crossings at all 15 points), m4_one_unit by tap_accuracy (41.5 %), n1_wide_current by supply_current (148 to 183 µA), n1_wide_line by line_regulation (23.5 to 24.4 %/V), z_cut by supply_current (no working point at two of five corners), startup_disabled by no_dead_state (dead at five of ten points), and ladder_short, resistor_spacing, kt_sign, decoder_overlap and dummy_removed by their checks. The CI run of f838861 had left startup_disabled unjudged (a time step too small on its slow ramp, since mended), the one of d03b006 printed no figure at two points and passed z_cut (Design review of ref3tap, section 10, rows 24 to 26), and the one of d13cd97, with R3 widened too, passed in 3611 s, past the hour (section 11, row 4).

The extraction holds about 27 000 resistors, two thirds of them on vss, against 11 380 before the cascodes. At 125 °C ngspice needs about 20 Newton iterations a step while the supply lies under 0.3 V, which the opening step of the power-ups now skips: the 125 °C start-up runs took 57 to 66 s each with 8 runs at once in the run above, against up to 9 minutes before.

Outside CI, the crossing study of section 8 ran on the extraction of the clean-clone CI run of 74f9294 (Crossings of ref3tap and tapmux3), before C3, which changes no operating point. At the 18 crossing cases every run found a checked point and the mux kept within 4.489 kΩ and 0.661 nA. vref_2p0 at 2.5 V lay within 0.056 % of its value at 3.3 V. Supply current stayed within 2.06 to 3.94 µA, except at fs, −40 °C, 2.5 V, where the dcop check accepted a state drawing 24.8 µA that a power-up from 0 V on the same extraction does not reach (2.45 µA; cuttap:miss:high_current_state). A tap lay 2.11 to 5.67 % off its target at fifteen cases, about as far as the sign-off corners sf and fs move it at 3.3 V and 27 °C (3.90 and 4.41 %; cuttap:miss:tap_spread). The resistor study ran on the extraction of a sign-off run by hand of 39028ca, limited to DRC, LVS and extraction (Resistor temperature coefficient in ref3tap). With the kit's temperature coefficient applied to every resistor unit, the box coefficient of vref_1p0 reads 77.0 to 111.7 ppm/°C at nine corners, within row 2; supply current at 5.5 V and 125 °C stays within 3.62 to 4.69 µA, settling within 50 to 85 µs at 2.5 V and 30 to 57 µs at 5.5 V and −40 °C, no start-up that ran ends dead and the CTAT loop stays quiet at −40 °C. Three of the 18 start-up runs at 5.5 V and −40 °C stopped with a time step too small (cuttap:miss:startup_timestep), and at ss_rhigh, −10 °C the dcop check accepted a state of 26.2 µA, which lifts the flat box coefficient there to 100.3 ppm/°C (cuttap:miss:high_current_state). At 3.3 V and −40 °C, where C3 no longer cancels the ripple (section 7.2), PSRR at 1 kHz reads −40.6 to −49.6 dB on vref_1p0 and −34.7 to −43.8 dB on vref_2p0, past −40 dB at 11 of 18 cases, where sign-off judges row 4 only at 27 °C (cuttap:miss:psrr_cold).
