# cuttap

## 1 Design

`cuttap` sizes, netlists and lays out ref3tap, a three-tap current-mode CMOS voltage reference on SKY130 after the weak-inversion reference paper (Xia, Xie and Sun, "A CMOS Voltage Reference Based on VGS and ΔVGS in the Weak Inversion Region", section 2). A PTAT current from ΔVGS of M3/M4 across R1 and a CTAT current from VGS of M6 across R2 are mirrored by M10 and M9 into a tapped ladder R3. The taps give 0.2 V, 1.0 V and 2.0 V from a supply of 2.5 V to 5.5 V. C1 (3 pF) filters the 1.0 V tap, and C2 (about 1 pF) on the drain of M6 is the dominant pole of the CTAT loop, which oscillates without it. The devices are nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po_0p69 units and cap_mim_m3_1.

The sizes live in `sizing/ref3tap.toml`. The netlister and the tile compiler read only that file, so the schematic and the layout always describe the same circuit. The layout is drawn by the kit's Magic device generators, placed in rows and routed by the tool in metal 2 to 4.

## 2 Use

Two commands cover a fresh machine, run from the project's root:

```
make signoff     # build the netlist and layout of ref3tap, then sign off
make test        # the tool's own tests
```

`make signoff` builds `build/netlist/ref3tap.spice` and `build/gds/ref3tap.gds` from the sizing file and runs `signoff run signoff/ref3tap.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The machine must provide the tools below. `.ci/run` checks for each and installs pytest where it is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: kit DRC in KLayout and Magic, LVS in Magic and netgen, R+C extraction, benches over corners and mismatch, planted faults |
| Magic | device generators, layout, GDS and LEF |
| ngspice | benches and the tests of their arithmetic |
| netgen, KLayout | called by `signoff` |
| Python 3.11 and pytest | the tool and its tests |
| PDK_ROOT | the sky130A kit |

## 3 Commands

The commands below are built. `python3 -m cuttap` runs them from the project's root without an install, and `pip install .` gives the `cuttap` command.

| Command | Reads | Writes |
|---|---|---|
| `cuttap netlist ref3tap [--out FILE]` | sizing/ref3tap.toml | netlist/ref3tap.spice |
| `cuttap tile ref3tap [--build DIR]` | sizing/ref3tap.toml | build/gds/ref3tap.gds, build/lef/ref3tap.lef |

`make all` builds both views under build/. `make update` rewrites the committed netlist, which sign-off compares with the built one. A wrong or missing input stops a command with exit status 2 and a message that names the file, the key and the reason. A kit that is not on the machine is refused.

## 4 Sizing file

The sizing file holds the cell name, the kit, the pin order and one `[[device]]` table for each device of the paper. A device takes its model and size from a `[unit.NAME]` table or gives them itself. An example with one of each kind follows.

```toml
cell = "ref3tap"
kit  = "sky130"
pins = ["vdd", "vss", "vref_0p2", "vref_1p0", "vref_2p0"]

[unit.pmos]
model  = "pfet_g5v0d10v5"
w      = 4.0
l      = 20.0
series = 4

[[device]]
name    = "M1"
unit    = "pmos"
d       = "ng"
g       = "pb"
s       = "vdd"
b       = "vdd"
columns = 4

[[device]]
name  = "R3"
model = "res_xhigh_po_0p69"
l     = 20.0
ends  = ["vref_2p0", "vss"]
units = 30
taps  = { vref_1p0 = 15, vref_0p2 = 3 }

[[device]]
name   = "C1"
model  = "cap_mim_m3_1"
top    = "vref_1p0"
bottom = "vss"
w      = 30.0
l      = 25.0
units  = 2
```

The keys are listed below. Sizes are in µm.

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
| strings | resistor | strings in parallel |
| taps | resistor | tap net and its height in units above the bottom end |
| dummies | resistor | dummy units at each end of the array, tied to vss (default 1) |
| top, bottom, units | MIM | plate nets and the number of units in parallel |

The netlister writes each unit as an instance of its own and never uses m=. The columns of a stack share their inner nodes, because the layout draws each stage of a stack as one multi-finger device.

## 5 Layout

Each device stage is drawn once by the kit's generator with a guard ring and placed in rows, NMOS first, then PMOS, then the resistor arrays and the MIM units. The row width is the one between 200 µm and 800 µm that gives the least bounding area. Every terminal rises in metal 2 to a metal 3 track of its net in the channel above its row. A net that reaches more than one channel, and every pin, gets a metal 4 spine on the right that joins its tracks, and the pins are labelled on their spines. Each resistor array has one dummy unit at each end with both heads on vss, and its units are joined in series by metal 1 at alternate ends.

The first layout does not yet place M3/M4 and M9/M10 in common-centroid, nor dummy transistors at the ends of the arrays. Both stand in the pending list.

## 6 Verification

The benches are plain ngspice decks in benches/. `signoff` runs them on the extracted netlist at the corners of the specification and holds each figure against its row. The dcop bench prints idd_ua, v0p2, v1p0, v2p0 and tap_error_pct, the worst of the three taps against its target. The kit's resistor body lets Newton settle on false solutions, so the bench starts from nodesets at the three tap targets and at the usual bias of the inner nets PB, PC, NG, r1t, r2t and n6, and begins with gmin stepping. It accepts an operating point only when vref_1p0 is at least 0.5 V, the taps are ordered between the rails and keep the ladder's 3 : 15 : 30 within 5 %, and the inner nets lie within the rails. Where the first operating point fails that check, a second one starts from a transient power-up, and where both fail, every figure prints as failed. Its arithmetic is tested on stand-in cells in tests/cases/.

The project adds two rows of its own to the specification. tap_accuracy holds tap_error_pct to 2 % at tt. ctat_stability holds the peak-to-peak of r2t, printed by the stability bench over the last 50 µs of a 200 µs power-up, to 1 mV at every corner at 5.5 V, where the review of C2 found the least phase margin, because the loop through M6 and M8 oscillates without C2. Three planted faults are patches under tests/faults/ that `signoff` applies to a copy: ladder_short joins two taps in the layout and must fail LVS, resistor_spacing draws a resistor body 0.2 µm from an array and must fail DRC, and c2_removed takes C2 out of the sizing file and must fail ctat_stability.

Two studies in studies/ are run by hand and gate nothing. ctat_loop.sp is a power-up transient that shows the swing of the CTAT loop at one corner. select_change.sp moves a 10 pF pin load from vref_2p0 to vref_1p0 through two ideal switches that stand in for the mux, and prints the peak of each tap and the time until all three are back within 1 %. Both must run under the same HSPICE compatibility as sign-off, as their headers say.

The rows that are not met or not built yet stand in `signoff/pending`, which `.ci/run` prints. doc/design_review.rst holds the review findings and what covers each.

## 7 Status

The figures below come from `.ci/run` on a clean clone of commit 6179c11 with an empty HOME, on 2 cores, which took 472 s and ended in SIGNOFF OPEN. DRC in KLayout and Magic, LVS (272 devices and 5 ports), extraction, LEF, the rebuilt netlist and the three planted faults passed. The DRC left out the density rules, which belong to the finished tile cuttap_top (not drawn yet), and antennas, which the sign-off command does not check. Every row was judged on the R+C extraction, which holds 4645 fF and 10 208 resistors of wiring.

| Row | Condition | Figure | Limit |
|---|---|---|---|
| supply_current | tt, 5.5 V, 125 °C | 3.54 µA | at most 10 µA |
| supply_current | ss_rhigh, 5.5 V, 125 °C | 3.09 µA | at most 10 µA |
| supply_current | ff_rlow, 5.5 V, 125 °C | 4.12 µA | at most 10 µA |
| supply_current | sf, 5.5 V, 125 °C | 3.46 µA | at most 10 µA |
| supply_current | fs, 5.5 V, 125 °C | 3.63 µA | at most 10 µA |
| mismatch_1v0 | tt, 30 samples | σ/mean 0.44 % | at most 1 % |
| tap_accuracy | tt | 0.73 % | at most 2 % |
| ctat_stability | all five corners, 5.5 V | 0.0001 to 0.0006 mV | at most 1 mV |
| area (stretch) | layout | 60 507 µm² | at most 30 000 µm² |

The faults were caught as follows: ladder_short by LVS (vref_0p2 and vref_1p0 shorted), resistor_spacing by the KLayout rule poly.2 at three places, and c2_removed by ctat_stability, with 213 mV to 302 mV of ripple at the five corners.

The rows tempco_1v0, line_regulation, psrr_1k, settling and no_dead_state have no bench yet and stand in the pending list with the other parts not built. The dcop points over supply in doc/design_review.rst, section 5, show that line_regulation will not be met without the cascodes of the plan.
