..
   ==============================================================================
   design_review.rst          review findings of ref3tap and their cover
   ==============================================================================

Design review of ref3tap
========================

1 Plan review
-------------

The plan was reviewed before design work by reviewers given only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix taken into the plan and the test or run that covers it. A
cover marked "not built yet" stands in the pending list until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Eq. 5 leaves out the body effect of M4, whose source sits on R1. At
       0.31 µA per device ΔVGS34 is 53.8 mV with the body on vss against
       78.9 mV with the body on the source, so a tool that takes n·Vt·ln 4
       predicts I2 about 45 % high.
     - high
     - ΔVGS34(T) is measured directly with the body on vss. Eq. 5 is printed
       as a comparison only.
     - branch-current and Eq. 21 ratio tests in tests/test_proof.py. The
       run of section 6 measured 55.17 mV against 78.48 mV by Eq. 5, and
       every predicted branch current lay within 0.1 % of ngspice
   * - 2
     - Start-up figures judged against the end of their own transient let a
       dead or latched loop pass, and an operating point in the zero state
       passed the supply row.
     - high
     - Taps are judged against their targets. The dcop bench prints every
       figure as failed when vref_1p0 is below 0.5 V or the ladder is not
       ordered between the rails. A fault startup_disabled must fail
       no_dead_state.
     - dcop guard in tests/test_dcop_bench.py; startup bench, tested in
       tests/test_startup_bench.py, and row no_dead_state, met at every
       corner at −40 °C and 125 °C; fault startup_disabled, caught at
       −40 °C only (section 9, row 5)
   * - 3
     - The output stack has no room for a cascode at 2.5 V. At fs and
       −40 °C the taps rise about 55 mV and leave 0.35 V, while M9 needs
       0.34 V to saturate. At ss with low passives and 125 °C the overdrive
       of M10 more than doubles.
     - high
     - M9 and M10 become split-length devices at low current density. The
       stretch row line_regulation_extremes prints row 3 at −40 °C and
       125 °C, and both points join the crossing runs.
     - line bench and stretch row line_regulation_extremes, 2.05 to
       2.51 %/V without cascodes (section 9); crossing runs not built yet
   * - 4
     - Settling did not close. At ss with high passives and −40 °C a C1 of
       11.2 pF behind 1.29 MΩ took 66 µs and PB about 95 µs.
     - high
     - C1 is 3 pF (two cap_mim_m3_1 units of 30 µm × 25 µm). Each slow node
       gets its own charging budget.
     - C1 in sizing/ref3tap.toml; startup bench and row settling, 59.6 to
       91.5 µs at the five corners, worst at ss_rhigh and 125 °C (section 9)
   * - 5
     - ngspice ignores tc1 and tc2 of the res_xhigh_po body, so sign-off
       sees less growth of the PTAT and supply currents at 125 °C than
       silicon.
     - high
     - Sign-off simulates the kit as it is. A study repeats rows 1, 2 and 6
       with each resistor scaled by the kit's coefficients.
     - resistor temperature study, not built yet
   * - 6
     - The mismatch budget was ranked backwards. M3 against M4 gives 0.42 to
       0.60 %, R1 of 3 units 0.32 % and the 15 units under the 1.0 V tap
       0.32 %, while each mirror pair gives only 0.08 to 0.14 %.
     - medium
     - M3/M4 is 16 and 64 units and R1 is two parallel strings of 6 units.
       The mirrors keep L 80 µm.
     - row mismatch_1v0 over 30 samples, met at 0.44 % in the sign-off
       run of 161ca29 on 8 cores; Pelgrom estimate of 0.587 % against
       0.648 % over 30 mismatch samples of the schematic in
       tests/test_proof.py (section 6)
   * - 7
     - Eq. 21 at a fixed drain current misses the bias-law term of M6, which
       moves the ratio by 12 to 16 %. With KT flipped the ratio goes negative
       and a crash is no catch.
     - medium
     - The solver keeps the paper's form with KT, adds the bias-law term and
       stops with a fixed message on a ratio that is not positive.
     - Eq. 21 ratio test in tests/test_proof.py and fault kt_sign. The
       bias-law term is 40.1 mV of a 522.9 mV denominator, and the
       denominator lies 0.76 % from the measured slope of VGS6 (section 6)
   * - 8
     - A planted design fault in the sizing input either stops the solver or
       is designed away, and one in the committed netlist leaves the GDS
       unchanged.
     - medium
     - sizing/ref3tap.toml is committed. The netlister and the tile compiler
       read only that file, so a design fault edits it and rebuilds both.
     - netlister and tile compiler; design faults c2_removed,
       m4_one_unit, n1_wide_current and startup_disabled, and n1_wide_line
       in the pending list while line_regulation is unmet
   * - 9
     - The supply budget used a growth of 1.7 times and 0.02 µA for the N1
       leg, against 1.95 times and about 0.13 µA from the kit.
     - low
     - The budget uses the kit's factors and a target of 7 µA at the worst
       corner on silicon.
     - row supply_current, met at 4.12 µA (ff_rlow) in the sign-off run of
       040fd10 on 8 cores; resistor temperature study not built yet
   * - 10
     - Cascodes and the mismatch fixes bring the area near 38 000 µm²
       against the stretch row's 30 000 µm².
     - low
     - The risk is listed and the stretch row may stay unmet.
     - stretch row area, missed at 60 507 µm² in the same run

2 Second review
---------------

A second reading of the plan and the specification gave three more cases.
Each was checked against the design as it stands, with the result below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every row is normalised, so all three taps can sit 8 % off target and
       still pass. An operating point at tt, 3.3 V and 27 °C of the sizes of
       commit 38828cf with R2 at 17 units, from signoff sim of the dcop bench
       on the schematic, gave 2.106 V on the top tap, 5.3 % high, and no row
       of the specification objected.
     - high
     - The tap voltages carry a tolerance of 2 % at tt. The dcop bench
       prints tap_error_pct, the worst tap against 0.2, 1.0 and 2.0 V, and
       the hand sizes take R2 at 19 units to meet it. The solver must meet
       the tolerance and the zero-TC ratio together.
     - project row tap_accuracy in the sign-off configuration; bench
       arithmetic in tests/test_dcop_bench.py
   * - 2
     - A select change shares the charge of a 10 pF pin with C1, which moves
       vref_1p0 to about 1.77 V and pulls the other taps with it for about
       53 µs. No bench joins the reference, the mux and the pin load. The
       case holds: studies/select_change.sp, with two ideal switches in
       place of the mux, on the schematic at tt, 3.3 V and 27 °C, moves the
       load from vref_2p0 to vref_1p0 and gives peaks of 1.753 V on
       vref_1p0, 0.351 V on vref_0p2 and 2.72 V on vref_2p0, and 53.5 µs
       until every tap is back within 1 %.
     - medium
     - The mux bench must hold 10 pF on out and give the time for which any
       tap is more than 1 % off after a select change. The datasheet states
       it beside the largest pin capacitance.
     - select bench on ref3tap and tapmux3 with 10 pF on out, project row
       select_recovery, a stretch row while it is missed at ss_rhigh
       (section 7, row 6); studies/select_change.sp, run by hand
   * - 3
     - cuttap check with a corner grid prints figures without a verdict, so
       a tempco of 200 ppm/°C gives no failure.
     - medium
     - With a grid, cuttap check also runs signoff run, prints its rows and
       verdict beside the grid figures and returns its exit status.
     - cuttap check, tested with a stand-in for signoff in
       tests/test_check.py

3 Found in design work
----------------------

The cases below were found while the first benches and the solver were
written. The first and the third change no part of the architecture. The
second adds C2 to the CTAT loop, and that change went through a review of its
own, given only the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sign-off runs ngspice in HSPICE compatibility, where the kit's
       res_xhigh_po body depends on its own voltage. A DC sweep of the supply
       from 0 V left Newton in false solutions with the ladder near −1.3 kV,
       where the body resistance turns negative, in 10 of the 35 runs of
       signoff sim on the schematic. A plain operating point converged in all
       35 there, but on the extraction of a clean clone it gave the same false
       ladder at ff_rlow, 5.5 V, 125 °C. Another run, at fs, 4.0 V, 125 °C,
       ended with PB and r1t near −0.7 V and the taps ordered but out of
       ratio, a state that breaks KCL.
     - high
     - The dcop bench starts from nodesets at the tap targets and at the
       usual bias of PB, PC, NG, r1t, r2t and n6, and begins with gmin
       stepping. A plain Newton step from those nodesets jumped past 1e150 V
       in 3 of about 3900 runs, where the body's expression overflows and
       ngspice reports an error that voids the run. The bench accepts a
       solution only when the taps are ordered between the rails, keep the
       ladder's 3 : 15 : 30 within 5 % and the inner nets lie within the
       rails, and otherwise tries once more from a transient power-up. The
       grid of that bench, five corners, seven supplies from 2.5 V to 5.5 V,
       −40, 27 and 125 °C, each nominal and with 30 mismatch samples, is
       given in section 5. The line and tempco benches must check every
       point of their sweeps the same way.
     - dcop checks in tests/test_dcop_bench.py; the line and tempco
       benches check every point and solve a failed one again from a
       power-up, tested in tests/test_line_bench.py and
       tests/test_tempco_bench.py
   * - 2
     - The loop through M6, n6, M8 and R2 has no dominant pole. The power-up
       transient of studies/ctat_loop.sp at tt, 3.3 V and 27 °C, on the
       netlist of commit 29f0e00 without C2, ends in a limit cycle with r2t
       between 0.484 V and 0.805 V, n6 between −0.07 V and 2.07 V and
       vref_1p0 between 0.948 V and 0.970 V, around an operating point of
       0.994 V. The dcop rows still passed, because an unstable operating
       point is still an operating point.
     - high
     - C2, one cap_mim_m3_1 unit of 23 µm × 23 µm (about 1 pF) from n6 to
       vss. Runs with an ideal capacitor added on n6, not committed, put the
       threshold between 0.1 pF and 0.2 pF at tt. With C2 the same study
       settles to the operating point at tt, 3.3 V, 27 °C, at ff, 5.5 V,
       −40 °C and 125 °C, at ss, 2.5 V, −40 °C and 125 °C, at fs, 2.5 V,
       −40 °C and at sf, 2.5 V, 125 °C, on the schematic.
     - project row ctat_stability on the stability bench and fault
       c2_removed (section 4); studies/ctat_loop.sp, run by hand
   * - 3
     - Eq. 4 takes ΔVGS34 as proportional to T, so the paper puts
       ΔVGS34(T0) in the numerator of Eq. 21. On this kit ΔVGS34 of the
       loop rises more slowly than T. With ΔVGS34(T0) of 55.17 mV in the
       numerator the ratio comes out at 0.1055, 15.1 % above the swept
       best of 0.0917, and a design sized to it would carry about 15 %
       too little CTAT current.
     - high
     - The numerator is T0 times the least-squares slope of ΔVGS34 over
       the temperature range along the loop's own current (47.22 mV), and
       every other slope is fitted over the same range. The ratio is then
       0.0903, 1.5 % below the swept best.
     - Eq. 21 ratio test in tests/test_proof.py; studies/ratio_sweep.py

4 Review of C2
--------------

C2 changes the circuit, so it was reviewed again by a reviewer given only the
requirements, the plan and the change. The reviewer found the CTAT loop with
C2 stable at all 20 points of five corners, 2.5 V and 5.5 V, −40 °C and
125 °C, with a phase margin of 46.8° to 60.2° from a loop-gain probe at the
gate of M8, and found no stability problem in the PTAT loop. The two findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No sign-off figure sees the loop oscillate. The DC and AC benches see
       only the operating point, which is the same with or without C2, and
       a start-up bench scored by the settling rule passed an oscillating
       loop without C2 at tt and ss, 2.5 V, 125 °C (settling 84.5 µs and
       89.2 µs while n6 swung by 0.6 V to 0.8 V).
     - medium
     - The stability bench prints the peak-to-peak of r2t over the last
       50 µs of a 200 µs power-up, and the project row ctat_stability holds
       it to 1 mV at every corner at 5.5 V, where the margins were least. The
       fault c2_removed takes C2 out of the sizing file and must fail that
       row. A phase-margin figure from a loop-gain probe is not built.
     - project row ctat_stability, fault c2_removed, tests in
       tests/test_stability_bench.py
   * - 2
     - The plan holds that every node impedance at 1 kHz lies far below that
       of its parasitic capacitance, so PSRR follows the DC sensitivity. C2
       puts a pole near 1.7 kHz on n6, and the supply ripple on r2t rises
       from −55.7 dB at 10 Hz to −54.5 dB at 1 kHz at tt, 3.3 V. The path
       adds about −56 dB on vref_1p0, so row 4 is not at risk.
     - low
     - The psrr bench runs on the netlist with C2. The plan's text is not
       the project's to edit, so the point is kept here.
     - psrr bench, which runs on the netlist with C2

5 Operating-point grid
----------------------

The dcop bench of commit 6179c11 was run by ``signoff sim`` at each corner
on the extracted netlist, at seven supplies from 2.5 V to 5.5 V and at
−40, 27 and 125 °C, nominal and with 30 mismatch samples at each point:
651 runs a corner and 3255 in all. Every run gave a checked solution from
its first operating point; none needed the transient power-up and no run
was voided by an ngspice error. The same grid with the earlier start, plain
Newton from the nodesets, lost 3 of about 3900 runs to the overflow of
section 3, row 1. The table below gives the nominal points of each corner.
The line figure is (Vmax − Vmin) / (Vmean × 3.0 V) of vref_1p0 over the
seven supplies at 27 °C, as the line_regulation row defines it. The
temperature figure is the box method over only the three temperatures at
3.5 V; it is an early sign, not the tempco row, whose bench is not built.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Supply current
     - Worst tap error
     - Line, 27 °C
     - Box over 3 temperatures
   * - tt
     - 2.49 to 3.81 µA
     - 5.14 %
     - 2.17 %/V
     - 63 ppm/°C
   * - ss_rhigh
     - 2.18 to 3.31 µA
     - 5.89 %
     - 2.17 %/V
     - 54 ppm/°C
   * - ff_rlow
     - 2.89 to 4.43 µA
     - 4.43 %
     - 2.15 %/V
     - 81 ppm/°C
   * - sf
     - 2.41 to 3.73 µA
     - 6.89 %
     - 2.13 %/V
     - 65 ppm/°C
   * - fs
     - 2.57 to 3.89 µA
     - 9.50 %
     - 2.23 %/V
     - 61 ppm/°C

The supply current stays below half its limit everywhere. The line figure
is about seven times the row's 0.3 %/V at every corner: vref_1p0 rises from
0.980 V at 2.5 V to 1.046 V at 5.5 V at tt, because the output mirrors M9
and M10 have no cascode. The worst tap errors sit at 5.5 V, or at 2.5 V for
sf, for the same reason. line_regulation stays in the pending list until
the cascodes of the plan are built.

6 Solver against ngspice
------------------------

``cuttap size specs/ref3tap.toml`` at commit 840d720 and the comparisons of
tests/test_proof.py on the netlist it wrote gave the figures below, at tt,
3.3 V and 27 °C. The predicted currents are those of the characterised
devices, and the simulated ones are the drain currents of the written
netlist in one ngspice operating point.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Branch
     - Predicted
     - ngspice
     - Error
   * - M1
     - 0.2944 µA
     - 0.2946 µA
     - −0.07 %
   * - M2 (I2)
     - 0.2915 µA
     - 0.2917 µA
     - −0.08 %
   * - M5
     - 0.4602 µA
     - 0.4606 µA
     - −0.07 %
   * - M7 (I7)
     - 0.5402 µA
     - 0.5403 µA
     - −0.02 %
   * - M9 (IC)
     - 0.5398 µA
     - 0.5400 µA
     - −0.03 %
   * - M10 (IP)
     - 0.5101 µA
     - 0.5105 µA
     - −0.09 %
   * - N1 leg
     - 0.1118 µA
     - 0.1119 µA
     - −0.07 %
   * - vdd
     - 2.7479 µA
     - 2.7496 µA
     - −0.06 %

The Eq. 21 ratio of 0.0903 lies 1.5 % below the best ratio of the swept
search, 0.0917, and 7.6 % below its ratio of zero slope at 27 °C, 0.0977
(doc/ratio_sweep.md, run at the same commit). Its denominator lies 0.76 %
from T0 times the measured slope of VGS6 along the bias law. The Pelgrom
estimate of σ/mean on vref_1p0 is 0.587 %, against 0.648 % over 30
mismatch samples of the written netlist (seeds 1 to 30), 9.3 % below. Its
largest shares are M3 against M4 (0.349 %), the 15 units of R3 under the
tap (0.323 %) and R1 (0.191 %).

Thirty samples give σ only to about 13 %, and the sign-off run of the README,
section 9, found 0.436 % on the extraction with its own 30 samples. Two
longer runs of the same sizes were made by hand and gate nothing. The
written netlist with seeds 1 to 200 in ngspice gave 0.558 %, and
``signoff sim signoff/ref3tap.toml dcop --corner tt --samples 300`` on the
extraction of a clean clone of commit f7a9209 gave 0.551 %. The estimate
lies 5 % and 7 % above them.

7 Mux
-----

The cases below were found while tapmux3, its sizing command and its benches
were built. None changes the architecture. The figures of rows 1 to 5 come
from ngspice and ``signoff sim`` runs made by hand in the working tree before
commit 93c7d03, on the sizes that it committed (9 NMOS and 16 PMOS fingers of
5 µm at L 0.5 µm) unless a row says otherwise, and they gate nothing. The
figures of row 6 come from the clean-clone CI run of e580bb8.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A test current of 1 µA in mux_ron moves the point it measures. On the
       first sizes (6 NMOS fingers) at ss, 2.5 V, −40 °C the schematic gave
       5.064 kΩ with 1 µA, 4.996 kΩ with 0.1 µA and 4.975 kΩ with 10 nA, so
       1 µA read 1.8 % high, past the 5 kΩ row where the gate met it.
     - medium
     - The bench draws 0.1 µA, 0.4 % above the small-signal value there.
     - mux proof in tests/test_mux_proof.py (5 %)
   * - 2
     - The first gate sweeps measured a finger with its drain 10 mV above
       and 10 mV below the input. Below the input the drain acts as the
       source and the gate sees 10 mV more drive, so the conductance read
       2.3 % high (54.77 kΩ against 56.06 kΩ for one 5 µm pair at ss,
       2.5 V, −40 °C, 1.35 V, in one ngspice operating point).
     - medium
     - The drain is held 1 mV above the input and at the input, with the
       source on the input as in the cell, and the difference is taken, so
       the drain junction drops out. The prediction then lies 0.5 % below
       the bench (4.410 kΩ against 4.430 kΩ).
     - mux proof in tests/test_mux_proof.py
   * - 3
     - Without drain and source areas the netlist leaks only through the
       channel. One pair of 40 µm at sf, 5.5 V, 125 °C leaked 0.34 nA into
       a 0.2 V tap without them and 0.59 nA from a 2.0 V tap with the areas
       of the drawn stripes, so a schematic sizing would miss the row that
       the extraction judges.
     - medium
     - The netlister gives every MOS finger the areas and perimeters that
       the generator draws (0.29 µm stripes, inner stripes shared), and the
       gate sweeps use the same figures. The largest leakage is predicted at
       0.744 nA, and the bench on the written netlist gives 0.725 nA, as
       does the extraction.
     - mux proof in tests/test_mux_proof.py (20 %); mux_off_leakage row
   * - 4
     - On the extraction of the first sizes (6 NMOS fingers) the select
       bench read 250 µs, the whole window, for the change from 01 to 00 at
       four corners, where the schematic read
       17 µs. The trapezoidal rule rang from step to step at the 0.5 µs
       step: vref_0p2 alternated between 0.1957 V and 0.2019 V for the
       whole window, while an operating point at code 00 put it at 0.1988 V.
     - high
     - The bench integrates by Gear. On the same extraction at tt the
       change from 01 to 00 then takes 18.1 µs and the worst change
       96.2 µs.
     - select bench
   * - 5
     - At L 0.5 µm the gate contacts sit 0.4 µm from the stripes, and the
       router needs 0.6 µm between lanes of two nets, so the first tile of
       tapmux3 stopped with "lanes of out and on0 are 79 units apart".
     - low
     - A metal 1 bar joins the gate contacts above the stripes and gives
       the gate one lane right of the last stripe, only where the contacts
       are too close. The reference's devices keep their lanes.
     - drc and lvs of tapmux3 in sign-off
   * - 6
     - The change from 00 to 10 dumps the 10 pF pin, charged to 0.2 V, onto
       vref_2p0. The output mirrors then recharge the pin through the
       ladder, with a time constant of about R3 × 10 pF (30 units of about
       63 kΩ, so 19 µs at tt), and the 1 % band of a 1.8 V step takes
       about 4.5 of them, 85 µs by hand before C1 on the middle tap slows it
       further. On the extraction the select bench gave 96.9 µs at tt,
       112.0 µs at ss_rhigh, 81.5 µs at ff_rlow, 96.5 µs at sf and 96.9 µs
       at fs against the 100 µs of the project row. A capacitor on the top
       tap does not help: it shrinks the dip but slows the recovery more.
     - medium
     - None in the mux. The reference must drive its top tap harder, with
       more output current into a lower R3 or with a buffer, which changes
       the architecture and belongs to the work on the reference. Until
       then the row is a stretch row and the miss is listed.
     - select bench; row select_recovery (stretch); pending row
       cuttap:miss:select_recovery


8 Arrays
--------

The cases below were found while the tile compiler learned to draw the
matched groups as arrays with dummies and guard rings. They implement the
layout of the plan, section 5, and change no part of the architecture, so no
further review was held. The resistor counts come from the R+C extraction of
``signoff run --only pex`` on builds made in the working tree, and the areas
from ``cuttap tile``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first arrays had their taps only in the ring, so the middle rows
       of M3/M4 and the middle strips of the stacks lay more than 15 µm
       from a tap. Magic counted 48 errors of LU.2 (N diffusion to P tap)
       and 47 of LU.3 (P diffusion to N tap).
     - high
     - A tap rung crosses the ring wherever a diffusion would otherwise lie
       more than 14 µm from the last tap.
     - drc in sign-off
   * - 2
     - The first rungs carried a contact row along their whole length. The
       R+C extraction of ref3tap grew from 10 208 resistors (the layout of
       commit 0ece423) to 60 198, nearly all on vss and vdd, and the select
       bench ran about 11 minutes a corner instead of about 2.5.
     - high
     - A rung has one contact every 5 µm under a continuous li strip. The
       extraction holds 10 798 resistors, and the ring sides keep their
       full contact rows.
     - CI time; select bench
   * - 3
     - Rungs placed from the bottom up left the stack of M9/M10 uneven in
       pitch, and the centroids of M9 and M10 lay 0.06 of a strip pitch
       apart, 60 % of what the layout check allows.
     - medium
     - The rungs go into the gaps that need one and into their mirror
       images, and every channel of a grid holds the same tracks, so rows
       and strips keep the central symmetry. Every array now reads 0.00
       pitch.
     - layout check in CI
   * - 4
     - A stack draws each series column as one strip, so the columns of a
       device no longer share their inner nodes as the drawing of one
       multi-finger device for each stage did.
     - medium
     - The netlister gives every column its own inner nodes (m9_2_s1), and
       each stage its junctions in the strip: the outer stripes whole, the
       inner ones shared by the two stages beside them.
     - lvs in sign-off; tests/test_netlist.py
   * - 5
     - M5 (W 2 µm, L 8 µm) is not a unit column and can't be interdigitated
       with M1, M2 and M7.
     - low
     - M5 takes the middle strip of the stack, so the other three keep
       their common centroid and M5 shares it. The layout check prints the
       centroids of that array without judging them.
     - layout check in CI
   * - 6
     - Part spacing of 1.5 µm gave 30 errors of nwell.8 in tapmux3: two HV
       nwells must stand 2 µm apart.
     - low
     - Parts stand 2 µm apart.
     - drc in sign-off
   * - 7
     - The planted fault c2_removed was no longer caught. Without C2, n6
       carries 186 fF of wiring in the extraction of the new layout (144 fF
       in the layout of commit 0ece423), and the stability bench at 5.5 V
       and 27 °C read 0.0031 mV at tt, inside the 1 mV row. The same
       extraction at −40 °C read 21.2 mV, because the loop has less margin
       cold.
     - high
     - ctat_stability runs at −40 °C, 27 °C and 125 °C. With C2 every
       corner reads at most 0.0005 mV there (``signoff sim`` of the
       stability bench on the extraction, 5.5 V). C2 keeps its size, so the
       design keeps its margin.
     - ctat_stability row; fault c2_removed

The area was cut in the steps below. Each figure is the bounding box that
``cuttap tile`` reported for the build. Sign-off measures the GDS and reads
a little more (36 193 µm² for the last step).

.. list-table::
   :header-rows: 1
   :widths: 46 18

   * - Step
     - Area of ref3tap
   * - every stage a generator part with its own ring, rows of one kind
       (commit 0ece423)
     - 60 507 µm²
   * - arrays with dummies and rings, C1 and C2 over the stacks, N1 as one
       part, rows of one kind
     - 46 800 µm²
   * - shelves by decreasing height with kinds mixed, N1 in parts of four
       stages
     - 39 563 µm²
   * - parts 2 µm apart, channels 0.5 µm from their rows, tracks and spines
       on a 0.7 µm pitch
     - 36 747 µm²
   * - row widths tried in steps of 2 µm rather than 20 µm
     - 36 129 µm²

9 Reference benches
-------------------

The cases below were found while the tempco, line, psrr and startup benches
and their design faults were built. None changes the architecture, so no
further review was held. The figures come from ``signoff run`` and from
ngspice runs of the benches on the extraction of the layout of commit
4c01c6f, made by hand in the working tree, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The second solve of a failed sweep point never worked. Its loop
       counter was made after the sweep, so it lived in the sweep's plot and
       was out of reach once the operating point of the second solve made a
       plot of its own. The first run of m4_one_unit on the schematic
       stopped there with an ngspice error, which is no catch.
     - high
     - Every value that outlives an analysis is made before the first one,
       in the constant plot of ngspice.
     - stand-in standin_latched.spice, whose sweep lands in a false state
       at every point and whose power-up finds the live one
   * - 2
     - At 125 °C a transient whose supply lay within a few millivolts of
       0 V advanced in steps of nanoseconds. The 10 ms ramp had reached
       2.5 µs after five minutes, and the 10 µs ramp crawled for minutes
       or not at all depending on its first step.
     - high
     - Both ramps open with a 50 mV step in 10 ns, far below any threshold.
       Each start-up run then takes 28 s to 36 s at tt on 8 busy cores.
     - startup bench in sign-off at −40 °C and 125 °C; CI time
   * - 3
     - Sparse needed 129 s for the first 30 µs of the ramp at tt and 125 °C
       on the extraction. The select bench had taken about 370 s of the
       CI run on 2 cores.
     - medium
     - The new benches, the stability bench and the select bench solve
       with KLU (16 s for the same 30 µs). KLU can't add a nodeset on a
       node without a diagonal entry, so every stand-in tap has a load.
     - CI time
   * - 4
     - A tap that rings by more than its 1 % band can sit inside the band
       at the last sample, so settle_us read 998 µs instead of the run
       length on a stand-in.
     - low
     - A tap that leaves its band anywhere in the last 100 µs, over which
       its final value is taken, gives the run length.
     - tests/test_startup_bench.py
   * - 5
     - Without P2 the loop starts through leakage at 125 °C. The fault
       startup_disabled gave dead = 1 at −40 °C at all five corners and
       dead = 0 at 125 °C at all five, where vref_1p0 ended the slow ramp
       between 0.94 V and 1.02 V. After the fast ramp it had reached
       0.98 V by 656 µs at ff_rlow and stayed under 0.1 V at fs and
       ss_rhigh.
     - low
     - None in the design, which keeps P2. The fault is caught at −40 °C,
       and no_dead_state is judged at both temperatures.
     - fault startup_disabled
   * - 6
     - With M4 cut to the units of M3 the loop falls to near zero current
       (vref_1p0 at 0.41 V at tt on the schematic), so every point of the
       tempco sweep fails its check and the row fails on a figure that
       prints as failed, not on a large coefficient.
     - low
     - None. A dead loop must not pass any row, and sign-off counts the
       fault as caught.
     - fault m4_one_unit
   * - 7
     - The psrr bench printed each figure twice, once from its measure and
       once from its echo, so the row judged two values at each corner.
     - low
     - The measures take other names, and only the echoes carry figures.
     - psrr row in sign-off
   * - 8
     - Two clean-clone CI runs of the same decks, at commits 03e8335 and
       6017ebe, gave settle_us 0.4 µs apart at ss_rhigh and 125 °C (91.88
       and 91.50 µs), and the ripple of c2_removed at ff_rlow and −40 °C
       of 42.5 and 496 mV. Magic wrote the same extraction (3874 fF and
       11 380 resistors) with other net names and another device order,
       and the transients followed the order. The DC figures agreed
       exactly.
     - low
     - None. Each figure in the documents names the run that made it, and
       the rows hold with a wide margin. Every bench now runs ngspice on
       one thread, because sign-off runs several decks at once.
     - settling row; fault c2_removed

The figures of the four benches at the five corners are given below. They
come from the clean-clone CI run of 2e70c04. tempco is taken at
3.3 V, line at 27 °C, psrr at 3.3 V and settling at 2.5 V.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Corner
     - tc of vref_1p0
     - Line, 27 °C
     - Line, −40 °C and 125 °C
     - PSRR, 100 Hz and 1 kHz
     - Settling, −40 °C and 125 °C
     - Dead state
   * - tt
     - 76.4 ppm/°C
     - 2.17 %/V
     - 2.07 and 2.40 %/V
     - −36.7 and −32.6 dB
     - 66.8 and 82.1 µs
     - 0 and 0
   * - ss_rhigh
     - 61.7 ppm/°C
     - 2.17 %/V
     - 2.08 and 2.41 %/V
     - −36.4 and −31.7 dB
     - 73.9 and 91.5 µs
     - 0 and 0
   * - ff_rlow
     - 99.2 ppm/°C
     - 2.15 %/V
     - 2.05 and 2.38 %/V
     - −37.1 and −33.6 dB
     - 59.6 and 73.2 µs
     - 0 and 0
   * - sf
     - 79.4 ppm/°C
     - 2.13 %/V
     - 2.05 and 2.34 %/V
     - −36.8 and −32.7 dB
     - 68.1 and 82.6 µs
     - 0 and 0
   * - fs
     - 73.8 ppm/°C
     - 2.23 %/V
     - 2.10 and 2.51 %/V
     - −36.6 and −32.5 dB
     - 66.2 and 81.9 µs
     - 0 and 0

The taps of 0.2 V and 2.0 V lie within 0.03 ppm/°C of vref_1p0 at every
corner, as one current into one ladder must give. The coupling from vdd
rises by about 4 dB from 100 Hz to 1 kHz and reaches −15 to −17 dB at
10 kHz, so a capacitive path already adds to the DC error of the
uncascoded mirrors at 1 kHz.

10 Cascodes
-----------

The cascoded circuit of the plan was built through the tool, the layout and
sign-off. The cases below are those of the review of the cascoded plan and
of the start-up without a gate on pb (Design review of the plan, sections 7
and 8), and those found while the circuit was built. The start-up study of
the plan left one case open, the state in which P2 held the loop below its
working point; it is row 5. The figures of rows 1 to 14 come from the
sign-off run by hand of the commit that brought the cascodes, and those of
rows 15 to 24 and of the table below from runs of the commit that made the
power-up benches safe, 9f027c4, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PSRR at 1 kHz is capacitive. 100 fF more from pb to vss fails the
       row on the schematic, and the gate of N1 sat on pb (review of the
       plan, section 7, case 1).
     - high
     - N1's gate on vdd, no NMOS gate on pb, pbc, pc or pcc, and the six
       PMOS gate nets routed between vdd tracks with vdd over them and
       nwell under their lanes. Their extracted capacitance to vss is 4.0
       to 41.0 fF (pb, 27 fF of which is the gate of its fingers), against
       6.9 to 52.6 fF without the shield. PSRR at 1 kHz is −40.7 dB at fs
       and −40.8 dB at ss_rhigh, inside the row but short of the −45 dB
       aim, which stood in the pending list until C3 (section 14).
     - psrr_1k on the extraction at every corner; studies/shield_caps.py
       with its test
   * - 2
     - Output stack at fs, 125 °C, 2.5 V: M10C and M9C kept 28 and 37 mV
       of margin with a shared cascode gate (review of the plan, section
       7, case 2).
     - medium
     - M10C and M9C take their gates from taps pbo and pco, chosen by the
       tool's margin rule. M10 keeps 59.4 mV (sf, −40 °C) and M10C
       48.5 mV (fs, 125 °C) on the schematic; one unit of pbo moves 14 mV
       between them, so the rule leaves M10C just under 50 mV.
     - low_supply_headroom at −40 °C, 27 °C and 125 °C at every corner;
       the margin table of the sizing file
   * - 3
     - M1C at fs, −40 °C, 2.5 V had 34 mV of margin (review of the plan,
       section 7, case 3).
     - low
     - MD1 four units wide. M1C keeps 138.2 mV at fs, −40 °C.
     - the margin table of the sizing file
   * - 4
     - Mismatch rose with the PMOS mirrors in moderate inversion (review
       of the plan, section 7, case 4).
     - low
     - None here; the area is spent in the next step of the work.
     - mismatch_1v0
   * - 5
     - A state that a supply glitch could leave (st low, pb 1.04 V under
       vdd, sf, −40 °C, 5.5 V) held the loop with P2 injecting 275 µA
       (start-up study of the plan, section 4). Run again from that state,
       the loop released in 19.5 µs with P2 at W 2 µm, L 2 µm, and in
       under 53 µs from every one of 32 states (sf and fs, −40 °C and
       125 °C, 2.5 V and 5.5 V, pb 0.8 to 1.5 V under vdd) at each of five
       sizes of P2. The only runs that stayed stuck had landed on the
       branch of the kit's resistor body that turns negative above about
       150 V across a unit (ngc at 145 kV), which no size of P2 leaves.
     - medium
     - P2 at W 2 µm, L 8 µm, a quarter of the injection, with the same
       release. studies/stuck_state.sp run on the committed netlist
       releases in 33.5 µs and 29.0 µs (sf and fs, −40 °C, 5.5 V, pb
       1.04 V under vdd) and 22.9 µs and 22.5 µs (pb 1.5 V under vdd).
     - upset_recovery at 5.5 V, −40 °C and 125 °C at every corner;
       no_dead_state
   * - 6
     - A DC operating point of the cascoded circuit can land on a state of
       several times the working current with the taps in order and in
       ratio (vref_1p0 at 1.97 V and r2t at −0.87 V at tt, 4.0 V), which
       the ratio test of the taps alone passes.
     - high
     - Every check also holds the inner nets inside the rails, and the
       tool's margin runs hold every tap within 10 % of its target.
     - the benches' checks; tests/test_cascode.py
   * - 7
     - The kit's resistor body overflows a power when a Newton step puts
       hundreds of volts across a unit, and ngspice prints an error. The
       DC sweeps of the cascoded circuit needed gmin stepping at every
       supply above 3.2 V, and dynamic gmin stepping or noopiter voided
       line runs at sf, ss_rhigh and ff_rlow.
     - high
     - Every bench solves with three spice3 gmin steps where Newton
       fails. The line bench reads the taps on a slow supply ramp up and
       down (0.1 V a millisecond) and takes the mean of the two readings,
       which agrees with the DC sweep within 0.0002 %/V at tt on the
       extraction (0.0560 against 0.0558 %/V) and takes 33 s instead of
       164 s to 229 s. The tool's own runs carry the error where a gmin step
       follows it.
     - tests/test_line_bench.py (a lagged stand-in); tests/test_ngspice.py
   * - 8
     - The search of the bias resistors swung between two counts when the
       first round started far from the answer.
     - low
     - A count once found short of the margin is never tried again.
     - tests/test_cascode.py
   * - 9
     - At 2.5 V the three diodes of the z branch ask for more than the
       supply, so M14 and M14C leave saturation and M4D and M8D run as
       switches.
     - low
     - None; by design. The margin rule leaves them out.
     - low_supply_headroom
   * - 10
     - Two DC solutions at tt, 3.3 V, 27 °C differ by 0.19 µA of supply
       current with every node within 0.5 mV, the difference lying in the
       inner nodes of the resistor bodies.
     - low
     - None. The supply row has more than twice its figure in hand.
     - supply_current
   * - 11
     - The Eq. 21 ratio of 0.0883 lies 4.2 % below the swept best of
       0.0922, where the box coefficient is steep: 94.5 ppm/°C at the
       chosen counts against 36.8 ppm/°C at the best, on the schematic at
       tt.
     - low
     - None yet; the ratio lies inside the proof's 15 %.
     - tempco_1v0; the stretch row tempco_1v0_tt, listed in the pending
       list
   * - 12
     - With the gate nets shielded against vss, PSRR at 1 kHz was still
       −39.8 dB at fs and ss_rhigh on the extraction, against −44.0 dB for
       the schematic with the same capacitance to vss. Inside the cascode
       grid the tracks stood in alphabetical order, so pb ran beside n6
       (19.4 fF) and pcc beside w1 (22.7 fF), both nets that do not follow
       vdd.
     - high
     - The grids order their tracks and verticals vdd first, then the gate
       nets, then the PMOS sources, then the rest. PSRR rose by about 1 dB,
       and the capacitance of pb to vss and such nets fell from 96.6 to
       78.6 fF.
     - psrr_1k; studies/shield_caps.py, which now sums both
   * - 13
     - The upset bench holds each case at its checked operating point
       through .ic and requires every stored net within 0.2 mV of it after
       10 µs. On the R+C extraction the held piece of a net is one of
       several, and 7 of 10 runs found the start left and printed no
       figure.
     - medium
     - The bench of row 17, which holds no net.
     - upset_recovery
   * - 14
     - The cascoded extraction holds about 27 000 resistors, two thirds of
       them on vss, against 11 380 before. Start-up runs at 125 °C took up
       to 9 minutes with 8 runs at once, and the 125 °C line runs up to
       5 minutes, so the CI time on 2 cores nears its 60 minutes.
     - high
     - Tap contacts every 5 µm along the array rings (22 000 resistors),
       steps of at most 2 µs and 40 µs in the start-up bench.
     - CI time, measured in the closing of the issue
   * - 15
     - Magic's resistance extraction is not repeatable: two extractions of
       the same GDS gave 26 691 and 26 684 resistors with other node
       names, so each sign-off run solves a slightly different network.
       A power-up that one extraction survives can land on a state of the
       resistor body outside the rails on another (r2t at −0.93 V and
       vref_1p0 at 2.75 V on a 5.5 V supply in one CI run), and one start-up
       run stopped with a time step too small.
     - high
     - Every power-up bench (stability, startup, line, upset) checks that
       each probed net lies within 0.1 V of the rails where it judges, and
       runs again where one does not, printing attempts; row 25 gives the
       schedule of the runs. A state inside the rails is judged as it is,
       so a dead or stuck loop is never run again.
     - tests/test_stability_bench.py, tests/test_startup_bench.py,
       tests/test_line_bench.py, tests/test_upset_bench.py (nets just
       inside and just outside the rails)
   * - 16
     - At 125 °C ngspice needs about 20 Newton iterations a step while the
       supply lies under about 0.3 V, so the opening 50 mV step of the
       power-ups left most of a run's time below 0.3 V: the first start-up
       run took 248 s at tt on the extraction.
     - high
     - Every power-up opens with a step to 0.3 V in 1 ns, below the
       threshold of every device; the same run took 45 s and settle_us
       moved by 0.3 µs.
     - settling and no_dead_state at every corner; CI time
   * - 17
     - The upset bench held each case at an operating point through .ic
       and required every stored net within 0.2 mV of it after 10 µs, which
       the pieces of a net on the R+C extraction do not keep; 6 of 10 runs
       gave no value, so the glitch case was not judged at all.
     - high
     - One power-up run carries the three cases in turn, each judged
       against the taps' settled values before them, with 200 µs after
       each; no operating point is solved and no net is held.
     - upset_recovery; tests/test_upset_bench.py
   * - 18
     - A shunt from every net to ground, added against an overflow of the
       resistor body, leaks from the many nodes of the ladder: 1 TΩ moved
       vref_2p0 by 3 mV and vref_1p0 by 1.4 mV at tt and doubled the line
       figure at 27 °C (0.130 against 0.056 %/V at tt). With 10 TΩ or 1 PΩ,
       runs of the upset bench at sf, −40 °C stopped with a time step too
       small or ran off to hundreds of kilovolts on the resistor bodies.
     - medium
     - The dcop, tempco and psrr benches take 1 PΩ, which gave the line
       figure of no shunt within 0.0001 %/V. The power-up benches keep
       1 TΩ, with which 75 power-up runs on the extraction neither stopped
       nor ran off; their line and headroom figures carry the bias, against
       the design. The bias stands in the pending list.
     - line_regulation, low_supply_headroom and tap_accuracy at their
       corners; cuttap:miss:shunt_bias
   * - 19
     - The select bench started from an operating point solved from the
       dcop bench's nodesets, which landed at tt on a state with every tap
       at 0.43 of its target; the bench had no test of its arithmetic.
     - medium
     - The select bench powers the cells up from 0 V and holds 300 µs
       before the first change, and its arithmetic is tested on stand-ins.
     - select_recovery (stretch); tests/test_select_bench.py
   * - 20
     - The inner nodes of the stack dummies floated, 26 nets held only by
       the leakage of off devices, which a shunt to ground pulled by up to
       2.2 V.
     - low
     - The inner stripes of a stack dummy are joined to its end stripes on
       the ring net, in the layout and in the netlist.
     - LVS; tests/test_netlist.py
   * - 21
     - A fresh review of the cascoded build measured M10C with 30 mV of
       saturation margin at fs, 125 °C, 2.5 V, where the tool's margin
       table gives 48.5 mV: the margin rule judges the lower devices and
       not the cascodes M9C and M10C, and ngspice ignores the temperature
       coefficient of the resistor body that sets pbo and pco.
     - medium
     - None yet; low_supply_headroom holds the output at 2.5 V at every
       corner on the extraction (0.110 to 0.138 % with the shunt's bias).
     - low_supply_headroom; cuttap:miss:cascode_margin
   * - 22
     - The line bench takes the mean of the rising and the falling reading
       at each supply and never bounds their difference, so a reading that
       differs between the ramps by hysteresis, not lag, is averaged away.
     - low
     - None yet.
     - cuttap:miss:line_hysteresis
   * - 23
     - The fault c2_removed was no longer caught: without C2 the cascoded
       loop did not oscillate at any of the 15 points of ctat_stability on
       the extraction, and PSRR at 1 kHz was even 0.4 dB better at tt. The
       loop rings instead: after a 0.1 V step of the supply at tt, −40 °C,
       5.5 V, r2t crossed its final value 20 times (12.3 mV peak) without
       C2 and never (3.3 mV) with it.
     - high
     - The stability bench steps the supply down by 0.1 V at 200 µs and
       counts the crossings; the project row ctat_ringing holds them to 2,
       what a second-order loop with 45° of phase margin gives, and
       c2_removed must fail it.
     - ctat_ringing; fault c2_removed; tests/test_stability_bench.py
   * - 24
     - In the clean-clone CI run of f838861 the fault startup_disabled was
       not judged: with P2 out, the slow ramp at tt, 125 °C stopped with a
       time step too small at 4.95 ms, an ngspice error that voids the run,
       which the check of the rails can't run again.
     - high
     - The slow ramp takes steps of at most 20 µs instead of 40 µs; the
       same deck then ended dead without the error, in a run by hand, and
       the clean-clone CI run of fd2d8bf judged the fault and caught it
       (dead at five of ten points).
     - fault startup_disabled
   * - 25
     - The CI run of d03b006 printed no figure for the line bench at
       ss_rhigh, −40 °C and for the upset bench at sf, −40 °C, 5.5 V, so
       low_supply_headroom and upset_recovery failed. On another
       extraction the upset run at that point, with steps of at most
       2 µs, sent r1t from 0.24 V to 79 V in one step of 11 ns when the
       start-up device kicked ng at 14 µs, and on to 4.3 kV, with the taps
       still ordered. Runs with 1.5 µs, 1 µs, 0.5 µs, trtol = 1,
       reltol = 1e-4, chgtol = 1e-16 or the trapezoidal rule stayed on the
       working branch, and runs with itl4 = 30 or Gear of order 2 did not.
       The line bench checked r1t, r2t and the taps only against vss, so
       such a state was judged there and failed.
     - high
     - The power-up benches run up to four times: each run after the
       first halves the largest step, and the second also cuts reltol
       from 1e-3 to 1e-4; since row 27 the line bench takes trtol = 1
       from its first run, and since row 28 the upset bench and the fast
       start-up run take reltol = 1e-4 and 1 µs from theirs. The line
       bench holds
       r1t, r2t and the taps against both rails from the first hold on.
       The logs of the CI runs are not kept, so which of the two caused
       the misses in CI is not known.
     - low_supply_headroom, upset_recovery at every corner;
       tests/test_line_bench.py (r1t and vref_2p0 above the supply, a dip
       on either side of the first hold)
   * - 26
     - The fault z_cut passed tap_accuracy in the CI run of d03b006. With
       the z branch dead the start-up device P3 feeds z: on a patched copy
       the first mismatch sample at tt drew 17.7 to 19.2 µA with the taps
       1.8 % high, within the row's 2 %, while the CI run of f838861 found
       no working point.
     - medium
     - z_cut must fail supply_current, judged at 5.5 V and 125 °C, where
       the normal cell draws 2.68 to 3.56 µA. On the patched copy no
       operating point passed the check of the dcop bench there at tt,
       ss_rhigh and ff_rlow, and the cell drew 20.9 µA at fs and 20.5 µA
       at sf (``signoff sim`` of the dcop bench at 5.5 V and 125 °C).
     - fault z_cut
   * - 27
     - On the extraction of the widened resistors (section 11) the line run
       at tt, −40 °C stopped with a time step too small at 49 µs, at the
       node of an M7 source piece. Its second run, with half the step,
       gave every figure, but sign-off voids a run on any ngspice error,
       so retries can't mend such a stop. On that deck runs with trtol = 1,
       reltol = 1e-4, vntol = 10 µV or the trapezoidal rule ran clean in
       40 to 56 s, and runs with itl4 = 40 stopped as the default did.
     - high
     - The line bench takes trtol = 1 from its first run, at about a
       quarter more run time. The other power-up benches keep the default,
       to hold CI within its hour: with trtol = 1 the start-up runs took
       about 1.7 times as long. A stop of this kind in a first run still
       voids the run.
     - low_supply_headroom, line_regulation and every power-up row at
       every corner
   * - 28
     - The CI run of 635fc75 gave no value for the upset bench at sf,
       −40 °C, 5.5 V: its first run stopped with a time step too small at
       203 µs, with the supply at 0 V, which voids the run. The same tree
       ran clean at that point here, but runs by hand at sf from −40 °C to
       −30 °C and 5.0 V to 5.5 V stopped in 3 of 28, at 56, 428 and
       826 µs, and with itl4 = 100 in 1 of 43. The fast run of the
       startup bench stopped so at fs, −35 °C, 2.5 V, in 1 of 40 runs at
       every corner at −40 °C, −35 °C, 120 °C and 125 °C and at 2.5 V and
       2.6 V.
     - high
     - The upset bench and the fast start-up run take reltol = 1e-4 and
       steps of at most 1 µs from their first run; their later runs halve
       the step alone. None of 68 upset runs stopped, those 28 and every
       corner at −40 °C, −35 °C, −30 °C and 125 °C and at 5.3 V and
       5.5 V, each in about twice the time, and none of the same 40
       start-up runs, each in about 1.5 times the time (``signoff sim`` of
       both benches on copies of 635fc75).
     - upset_recovery, settling and no_dead_state at every corner
   * - 29
     - In the same start-up runs the slow run at tt, 120 °C, 2.6 V ran off
       at 2.95 ms, with the supply near 0.98 V, vref_0p2 at 150 kV and
       vref_1p0 at −12 kV, and crawled in steps of about 2 ns until
       sign-off gave it up after 30 minutes, before the check of the rails
       could run it again. Whether a run leaves so depends on its last
       digits: with its largest step written 20u instead of 2E-05, the same
       slow run ran clean in under a minute, alone or after the fast run,
       and alone with 2E-05 it ran off as in the bench.
     - high
     - Each run of the startup bench stops at once where a probed net lies
       10 V outside the rails, where no net of the cell can be, and counts
       as outside them, so the next run takes half the step. Its slow run
       alone, with the stop, stopped at 2.89 ms with pc below −10 V after
       29 s (a run by hand of that run's deck from the ``signoff sim`` at
       635fc75, cut to the slow run, with the stops of 5e01008 added). The
       line, upset and stability benches have no such stop yet.
     - settling and no_dead_state at every corner;
       tests/test_startup_bench.py (r2t 10.01 V outside the rails and
       9.99 V, in each run)

The figures of the benches at the five corners on the extraction are given
below, from the run by hand of ``signoff run signoff/ref3tap.toml --only
pex,spec`` on 8 cores in the working tree of 9f027c4. tempco is taken at 3.3 V, line at 27 °C, −40 °C
and 125 °C, psrr at 3.3 V, headroom at 2.5 V against 3.3 V at −40 °C, 27 °C
and 125 °C, and settling at 2.5 V. The line and headroom figures carry the
bias of the 1 TΩ shunt of row 18.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 14 16 16 14

   * - Corner
     - tc of vref_1p0
     - Line, 27, −40 and 125 °C
     - PSRR, 100 Hz and 1 kHz
     - Headroom, worst of three
     - Settling, −40 °C and 125 °C
     - Supply, 5.5 V, 125 °C
   * - tt
     - 103.0 ppm/°C
     - 0.130, 0.128 and 0.182 %/V
     - −62.2 and −43.0 dB
     - 0.124 %
     - 59.8 and 65.3 µs
     - 3.06 µA
   * - ss_rhigh
     - 79.0 ppm/°C
     - 0.139, 0.139 and 0.181 %/V
     - −60.3 and −40.8 dB
     - 0.138 %
     - 72.5 and 76.0 µs
     - 2.68 µA
   * - ff_rlow
     - 123.0 ppm/°C
     - 0.122, 0.117 and 0.184 %/V
     - −63.7 and −44.9 dB
     - 0.110 %
     - 48.6 and 55.8 µs
     - 3.56 µA
   * - sf
     - 102.3 ppm/°C
     - 0.142, 0.137 and 0.205 %/V
     - −62.4 and −43.4 dB
     - 0.127 %
     - 62.3 and 65.4 µs
     - 3.03 µA
   * - fs
     - 104.4 ppm/°C
     - 0.122, 0.122 and 0.166 %/V
     - −60.2 and −40.7 dB
     - 0.119 %
     - 57.6 and 63.5 µs
     - 3.09 µA

The dead state and upset_dead were 0 at every corner and both temperatures,
and σ/mean of vref_1p0 over the 30 samples at tt was 0.70 %.

11 Mismatch
-----------

The cascodes put the PMOS mirrors in moderate inversion, and σ/mean of
vref_1p0 rose to 0.70 % over the 30 samples of sign-off, against the row's
1 % and the plan's target of 0.6 %. The tool now prints each term of its
Pelgrom estimate and spends area on the resistors where it buys the most
(README, section 6.1). The figures below come from ``cuttap size`` and from
``signoff sim`` and ``signoff run`` runs made by hand on the working tree
that widened the resistors, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The estimate of 0.699 % had no term the area could buy back cheaply
       in the transistors: M3/M4 gave 0.362 %, the mirrors M1/M2, M10/M2
       and M9/M7 0.317, 0.255 and 0.246 %, and the resistors R3 below the
       1.0 V tap, R1 and R2 0.279, 0.194 and 0.120 %.
     - medium
     - The tool widens R1, R2 and R3 (k times the strings of k times the
       units) in the order that takes the most off the squared total per
       square micrometre: R1, R3, R2. R1 is drawn twice as wide, and the
       estimate falls to 0.633 % with R3 too and to 0.678 % with R1 alone.
       R3 and R2 stay one string, because their units slowed every bench
       past CI's hour (row 4). With R1 alone the cell grew from 65 198 to
       70 921 µm², for 497 µm² more resistor body.
     - tests/test_solve.py (the steps by hand, both orders, the target
       just either side); tests/test_proof.py (the R3 term by hand, the
       estimate against 30 samples of the schematic)
   * - 2
     - Resistors alone can't reach 0.6 %: with every resistor term at zero
       the estimate keeps 0.598 %, and the next three steps beyond the
       ranges (R3 to k = 2, R2 to k = 2, R1 to k = 3) would give 0.621 %
       for 3 643 µm² more body.
     - low
     - None: the target is a design target, not a row. Reaching it needs
       M3/M4 or the mirrors; twice the units of M3/M4 would take its term
       to 0.256 % and the estimate to about 0.628 %, with its
       capacitance on ng and the saturation margins at 2.5 V to check.
     - the printout of ``cuttap size`` and the header of the sizing file
   * - 3
     - A tapped resistor had to be one string, so R3 could not be widened.
     - low
     - The ends and the taps of a resistor are shared by every string,
       and its other inner nodes belong to each string, in the netlist and
       in the layout alike (cuttap/expand.py).
     - tests/test_netlist.py (both strings of R3 reach its taps); LVS of
       ref3tap
   * - 4
     - With R1, R2 and R3 all widened the extraction held 709 subcircuit
       instances against 469, most of them units of the kit's resistor
       body, and 4 487 capacitors against 2 896. Each power-up bench took
       1.5 to 1.9 times as long a run as in the clean-clone CI run of
       fd2d8bf (sums of the run times of a sign-off run by hand with
       trtol = 1 in every power-up bench). With R1 and R3 widened and
       trtol = 1 in the line bench alone, the clean-clone CI run of
       d13cd97 passed but took 3611 s on 2 cores (spec 2121 s, faults
       1463 s), past its hour.
     - high
     - Only R1 is widened (row 1), and only the line bench takes
       trtol = 1 (section 10, row 27). Drawing R3 of longer units would
       keep its count of instances and is not built.
     - CI time
   * - 5
     - The estimate had been checked against 30 samples of the schematic
       only.
     - low
     - 300 samples of the extraction at tt (``signoff sim
       signoff/ref3tap.toml dcop --samples 300``) on three layouts:
       σ/mean 0.673 % before any widening against the estimate of
       0.699 %, 0.643 % with R1 and R3 widened against 0.633 %, and
       0.610 % with R1 alone, as built, against 0.678 %. The estimate lies
       4 % above, 2 % below and 11 % above, where 300 samples leave a
       spread of about 8 % at 95 %. The first 30 samples of each gave
       0.701, 0.525 and 0.587 %. The samples of two layouts are not
       paired, so the gains between them lie within that spread.
     - row mismatch_1v0 over 30 samples; tests/test_proof.py
   * - 6
     - The clean-clone CI run of b1c023a, which differs from 6a54c69 only
       in its documents, passed the spec stage in 1661 s but was stopped
       at about 58 minutes, with the last run of the fault
       startup_disabled (fs, 125 °C) at 13 minutes of processor time
       against 1 to 2 for such runs. Without P2 the loop starts through
       leakage at 125 °C (section 9, row 5), slowly, on the slow ramp.
       Sixteen extractions of that point gave 81 to 128 s each with one
       attempt of each ramp (``signoff sim`` of the startup bench on a
       patched copy of b1c023a), so the slow case was not
       repeated.
     - medium
     - The project row no_dead_state_cold judges startup.dead at −40 °C
       alone, where all five corners stay dead without P2, and the fault
       fails it instead of no_dead_state. Its five runs are five of the
       ten of no_dead_state, so the spec stage runs nothing more, and the
       fault runs no hot start. In a run by hand of ``signoff run
       signoff/ref3tap.toml --only faults`` on a copy of the tree, the
       fault gave dead = 1 at all five points of the row.
     - fault startup_disabled; CI time

12 Crossings and the resistor temperature coefficient
-----------------------------------------------------

The crossing study runs the dcop bench of ref3tap and the mux_ron and
mux_leak benches of tapmux3 at 18 cases outside the five sign-off corners,
and the resistor study runs the dcop, startup, psrr and stability benches
of ref3tap with every res_xhigh_po unit scaled by the kit's temperature
coefficient at nine corners (README, section 8). The figures below come
from ``make crossings`` and ``make resistor-tc`` on the extraction of a
``signoff sim`` run of the committed layout, and the two documents give
their commit. Rows 7 to 14 are the findings of a fresh reviewer who read
only the statement of work, the plan and the two documents, with the run
or case that answers each. The figures of this section were taken on the
sizes before the resistor coefficient entered the solver (the studies at
be0569b and 7152891); section 13 gives those of the present sizes, and
the two documents now hold the runs on the extraction of the clean-clone
CI run of 74f9294.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_rhigh, −40 °C and 3.3 V both operating points of the dcop
       bench on the extraction held every tap in place (vref_2p0 at
       2.012 V) with 13.9 µA flowing back into vdd, a false solution of
       the kit's resistor body, so the bench found no checked point.
       The same point drew 2.11 µA in the re-solve of the tempco sweep.
     - medium
     - Where both operating points fail the check, the dcop bench takes
       the end of a 400 µs power-up from 0 V, if it passes the same check
       and no tap moved by more than 10 ppm over its last 100 µs. The
       circuit is reloaded before it (row 9), and it found vref_2p0 at
       2.009 V with 2.108 µA there, the point of the tempco sweep.
     - tests/test_dcop_bench.py (a stand-in that comes up only after
       250 µs, and taps that still move 1.1e-5 and 0.9e-5 of their value
       at the end); the crossing case ss_rhigh_m40_2v5
   * - 2
     - The tempco bench checked each point as the dcop bench does, except
       for the sign of the supply current, so a state like that of row 1
       could have been judged. At ss_rhigh its four re-solved points drew
       2.11 to 2.13 µA, so the sign-off figure was on the working branch.
     - medium
     - The sweep, the first good point and the re-solve each require
       current drawn from vdd.
     - tests/test_tempco_bench.py (a stand-in that feeds 2.01 µA and
       1.99 µA back into vdd against its draw of 2 µA)
   * - 3
     - A tap lies 2.06 to 5.75 % off its target at twelve of the eighteen
       cases (fs with low passives, 125 °C, 2.5 V the farthest). The
       sign-off corners alone move the taps nearly that far: 3.77 % at sf
       and 4.18 % at fs at 3.3 V and 27 °C, and 4.77 % at fs, 125 °C and
       3.3 V; the passive corner adds about 1 %.
     - low
     - None in the design: the taps follow VGS6, which moves with the
       process corner, and the statement of work binds no accuracy at the
       corners. The trim ladder of the next release is the fix. Listed as
       cuttap:miss:tap_spread.
     - the crossing study
   * - 4
     - With the kit's coefficient applied (tc1 = −2.47e-3 /°C at nominal
       sheet resistance, 0.78 of the resistance at 125 °C and 1.17 at
       −40 °C), the box coefficient of vref_1p0 over −40 °C to 125 °C at
       3.3 V reads 202 to 238 ppm/°C at the nine corners of the study,
       against 59 to 125 ppm/°C flat, past row 2's 150 ppm/°C. The taps' ratios to the
       resistors cancel the coefficient to first order, but VGS6 follows
       the log of its current, which rises as R2 falls hot, and the
       Eq. 21 ratio was solved on a bias law with flat resistors.
     - high
     - None yet: sign-off simulates flat resistors, where row 2 holds, so
       a ratio tuned to the coefficient must keep both within 150 ppm/°C.
       The solver's bias law must take the kit's coefficient, and the
       ratio be budgeted between the flat and the scaled figure. On the
       schematic, R2 drawn 0.9 times as long gives 56 to 106 ppm/°C flat
       and 62 to 93 ppm/°C scaled at the five corners, against 69 to 124
       and 206 to 240 ppm/°C as drawn (``python3 studies/r2_ratio.py`` at
       7152891); the taps then rise by about 6 %, so R3 must be split
       again. Listed as cuttap:miss:tempco_resistor_tc.
     - the resistor study; studies/r2_ratio.py
   * - 5
     - With the coefficient, vref_2p0 at fs and 125 °C is 2.125 V at 3.3 V
       against 2.094 V flat, as the review of the cascodes predicted, and
       the output stack keeps its headroom (0.066 % against 0.3 %).
       Supply current at 5.5 V and 125 °C rises from 2.68 to 3.56 µA flat
       to 3.34 to 4.30 µA, settling at 2.5 V stays within 48 to 83 µs and
       no corner ends dead.
     - low
     - None needed; rows 1 and 6, settling and the dead state hold with
       scaled resistors.
     - the resistor study
   * - 6
     - The headroom of vref_2p0 at ss_rhigh, −40 °C reads 0.058 % from two
       operating points of the dcop bench, against 0.139 % from the ramp
       of the line bench in the clean-clone CI run of 6a54c69. The line
       bench takes the mean of a rising and a falling reading of a ramp,
       with a 1 TΩ shunt, and the two methods were not run side by side.
     - low
     - None: both lie within the row's 0.3 %, and low_supply_headroom
       stays judged by the line bench in sign-off.
     - the crossing case ss_rhigh_m40_2v5
   * - 7
     - The resistor study ran only the sign-off pairings of transistors
       and passives, so ff with high passives, where the reviewer
       estimated about 270 ppm/°C with the coefficient, was not run; and
       the study did not mark the stretch row of 60 ppm/°C at tt, which
       tt misses flat (93.7 ppm/°C).
     - medium
     - The study runs ss with low, ff with high and fs with low and with
       high passives too, and marks tempco_1v0_tt at tt. ff with high
       passives reads 64.7 ppm/°C flat and 206 ppm/°C scaled; the worst
       scaled corner stays ff_rlow at 238 ppm/°C.
     - the resistor study
   * - 8
     - vref_2p0 is highest with fs and low passives at 125 °C, which
       neither study ran, nor sf and fs with crossed passives at −40 °C.
     - medium
     - Four crossing cases (fs with low and sf with high passives, −40 °C
       and 125 °C, 2.5 V) and the corners fs_rlow and fs_rhigh in the
       resistor study, with the headroom at −40 °C and 125 °C. The worst
       is fs_rlow at 125 °C with scaled resistors: vref_2p0 2.142 V at
       3.3 V and 0.111 % lower at 2.5 V, within the row's 0.3 %. The
       saturation margins of the plan's 50 mV rule are not reported by
       either study; they stand in the tool's margin table on the
       schematic and in cuttap:miss:cascode_margin.
     - the crossing study; the resistor study
   * - 9
     - The headroom of 0.222 % at ss_rhigh, −40 °C, 2.5 V was four to seven
       times that of any other case, and vref_2p0 read higher at 3.3 V
       than at 5.5 V. The 3.3 V point came from the new power-up of the
       dcop bench, which ran after optran with the source ramp that optran
       leaves on, and settled 3.3 mV high, in a state that passed every
       check.
     - high
     - The dcop bench reloads the circuit before its power-up, which then
       ends on the point of the tempco sweep (2.009 V, 2.108 µA); the
       headroom reads 0.058 %.
     - the crossing case ss_rhigh_m40_2v5
   * - 10
     - Start-up was run neither at a crossed corner nor at 5.5 V, where
       the N1 leg draws most and P2 could inject again.
     - medium
     - The resistor study runs the startup bench at 5.5 V and −40 °C at
       all nine corners, flat and scaled: 15 of 18 runs settled within
       28 to 55 µs and none ended dead. The other three (tt scaled,
       ss_rhigh flat and sf flat) stopped with a time step too small, an
       ngspice error that voids a run, so a cold start at 5.5 V is not
       judged there. Listed as cuttap:miss:startup_timestep.
     - the resistor study
   * - 11
     - PSRR at 1 kHz was run neither cold nor with the coefficient, and
       pb's impedance follows R1.
     - high
     - The resistor study runs the psrr bench at 3.3 V and −40 °C: −35.2
       to −40.0 dB flat and −33.6 to −38.7 dB scaled at the nine corners,
       against −40.8 to −44.9 dB at 27 °C in sign-off, so the row's
       −40 dB is missed cold at every corner. The statement of work names
       no temperature for row 4 and sign-off judges it at 27 °C. Listed as
       cuttap:miss:psrr_cold. The psrr bench also lacked the sign of the
       supply current in its check, now added, as in the tempco bench
       (row 2); the figure of ss_rhigh flat, whose operating point the
       dcop bench found only on a false state there, was taken before.
     - the resistor study; tests/test_psrr_bench.py
   * - 12
     - Line regulation at ff with high passives and 125 °C reads 0.153 %/V
       from the end points of the crossing cases, the worst of any case.
     - low
     - None: it lies within line_regulation_extremes' 0.3 %/V, and the
       0.15 %/V of the plan is a design target, not a row.
     - the crossing cases ff_rhigh_125_2v5 and ff_rhigh_125_5v5
   * - 13
     - ctat_stability and select_recovery were not run cold with the
       coefficient, where R2 is 1.18 times as high.
     - low
     - The resistor study runs the stability bench at 5.5 V and −40 °C:
       r2t moves by at most 0.003 mV and never crosses its final value
       after the supply step, flat or scaled. select_recovery was not run
       with the coefficient; it is a stretch row already missed
       (cuttap:miss:select_recovery).
     - the resistor study
   * - 14
     - Method points: the mux leakage sits at 0.035 nA at every −40 °C
       case and 0.048 nA at 27 °C, a floor whose source was not traced;
       the check of one unit takes its heads and body from the same
       ngspice runs, so it checks the scaling, not the coefficient; a
       shorter unit raises the field term of the body; the 12-point box
       can only read smaller than the 34-point bench. Also, at fs_rhigh,
       −40 °C, 3.3 V flat, the dcop check accepted a state drawing
       17.6 µA, nine times the working current, with every tap 0.2 % high,
       so the flat headroom (0.216 %) and tempco (59.3 ppm/°C) of that
       corner rest on it.
     - medium
     - The leakage floor lies about 30 times below the row and every 125 °C
       case reads above it. The coefficient is checked by hand in
       tests/test_studies.py (0.78 at 125 °C from tc1 and tc2) and read
       from the kit file, and the field term moves the body by under
       0.001 % (Resistor temperature coefficient in ref3tap, section 1).
       A state of many times the working current with the taps in place
       passes the check of the dcop, tempco and psrr benches; listed as
       cuttap:miss:high_current_state.
     - the resistor study; tests/test_studies.py

13 Resistor coefficient in the solver
-------------------------------------

Row 4 of section 12 is mended in the design: the solver's bias law takes
the kit's temperature coefficient of the resistor body (README, section
6.1). The figures below come from ``make size`` at 86e523d, a sign-off run
by hand of 86e523d on 6 cores (``signoff run signoff/ref3tap.toml``), the
clean-clone CI run of 74f9294, which gave the same row figures, and the
two studies on the extraction of that CI run. The resistor study's
document names 74f9294+, because README and pending list edits stood in
the tree while it ran; its code was that of 74f9294.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the coefficient, vref_1p0 read 202 to 238 ppm/°C at nine
       corners on the extraction, against row 2's 150 ppm/°C (section 12,
       row 4).
     - high
     - ``resistor_tc = true`` in [target]: the unit resistance of the
       solver at each temperature takes the body's factor against 27 °C.
       The Eq. 21 ratio moves from 0.0883 to 0.0966, and the counts from
       R2 28, R3 40, M9 9 and M10 11 to R2 29, R3 30, M9 13 and M10 14.
       On the extraction vref_1p0 reads 45.9 to 88.3 ppm/°C flat in
       sign-off and 77.0 to 111.7 ppm/°C with the coefficient at the nine
       corners of the study; tempco_1v0_tt falls from 103.2 to
       66.9 ppm/°C. The swept search on the schematic puts the flat best
       ratio at 0.0920, and the new Eq. 21 ratio lies 5.1 % above it,
       within the proof's 15 %. Dropped from the pending list:
       cuttap:miss:tempco_resistor_tc.
     - tests/test_solve.py (the factor by hand at the ends of the grid);
       tests/test_spec.py; the resistor study; tempco_1v0
   * - 2
     - The first choice with the coefficient, M9 of 9 and M10 of 14
       columns, is a stack of 23, a prime count, which folds into no
       equal strip columns: the tile compiler drew it in one row and the
       cell 1076 µm wide, 133 000 µm².
     - medium
     - The search skips a prime count of M9 and M10 columns; it chose 13
       and 14 (3 strip columns of 9), and the cell is 331.6 × 216.7 µm,
       72 255 µm².
     - tests/test_solve.py (23, 24, 27, 5, 4 and 3 columns)
   * - 3
     - The swept search of the ratio stopped at one step of R2 on the new
       sizes with "-inf out of range for abs" in the resistor body during
       ngspice's dynamic gmin stepping, which then went on with true gmin
       stepping and converged.
     - low
     - The error check of the tool carries an overflow of abs() before a
       gmin step as it already carried one of a power. With spice3 gmin
       steps instead of noopiter the sweep took twice as long and one
       step ran past the tool's 300 s.
     - tests/test_ngspice.py
   * - 4
     - The new sizes move the other rows: psrr_1k −40.7 dB at fs (−40.8
       before), σ/mean 0.695 % over 30 samples (0.59 %, estimate 0.673 %
       against 0.678 %), select_recovery 111.8 µs (148.3), supply current
       up to 3.84 µA (3.56) and the least cascode margins of the tool's
       table M10C 71.2 mV and M9C 96.8 mV (48.5 and 84.3). The
       saturation margin of M9 falls to 53.4 mV at sf, 125 °C.
     - low
     - None needed: every gating row passed in the sign-off run by hand,
       and the faults were caught but kt_sign, whose clean copy held the
       ratio sweep of the old sizes.
     - sign-off run by hand of 86e523d
   * - 5
     - On the extraction of 74f9294 the dcop check accepted, at the
       crossing case fs, −40 °C, 2.5 V, a state drawing 24.8 µA with the
       taps in place (4.3 % off target, as at the working point), which
       misses supply_current there. A power-up from 0 V on the same
       extraction (the dcop bench forced to its third attempt) reaches
       2.45 µA. The extraction of 86e523d gave the working point there.
     - medium
     - None yet: the dcop, tempco and psrr checks have no test that tells
       such a state from the working point; listed as
       cuttap:miss:high_current_state with both cases.
     - the crossing case fs_m40_2v5

14 Supply rejection of every tap
--------------------------------

The locked limits hold PSRR at 1 kHz and 3.3 V at each of the three taps.
Row 1 is the mend. C3 changes the circuit, so it was reviewed by a fresh
reviewer given only the requirements, the plan and the change, with C3 on
y4 as d1e7e17 drew it; rows 2 to 4 are its findings, from its runs of the
psrr, startup and transient decks on the extraction of d1e7e17. Row 5 comes
from the clean-clone CI run of d1e7e17, and row 6 from the resistor study,
which moved C3 to x4 in 39028ca; the figures of rows 1 and 6 come from the
clean-clone CI run of 39028ca.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vref_2p0 read −34.7 to −38.8 dB: M2 carried the current that the
       supply drives through the capacitance of the pb nets.
     - high
     - C3, 373 fF from vdd to x4, feeds it below M2: −51.0 to
       −65.5 dB.
     - psrr_1k_2p0; c3_removed
   * - 2
     - C3 cancels the ripple only while M14 and M14C, which feed the
       three z diodes, stay saturated. z rises as the temperature falls
       and the supply then clamps it, their gate capacitance ties pb and
       pbc to z, and the cancellation set at 27 °C no longer holds.
       vref_2p0 reads −41.9, −39.2 and −35.9 dB at fs and 3.3 V at 15,
       10 and 0 °C, −32.2 dB at ss_rhigh, −20 °C, and −37.8 dB at fs,
       27 °C, 3.2 V; vref_1p0 reads −36.8 to −39.8 dB at −40 °C (−34.9
       to −38.2 dB without C3).
     - medium
     - None in this change: the level of z trades cold rejection against
       hot line regulation. With the z diodes four units wide and M14 of
       one column (z 0.43 V lower at 27 °C), vref_2p0 held −43.0 dB or
       better at −40, −20, 0 and 27 °C and 3.3 V with C3 at 12.5 µm, but the
       substrate current of M4D at 5.5 V moved vref_2p0 by 0.66 to
       0.91 % from 2.5 V to 5.5 V at 125 °C, against 0.29 to 0.40 %
       now, past line_regulation_extremes (runs by hand of the psrr deck
       on the extraction of d1e7e17 with the devices of the z branch
       edited). Listed with the figures as cuttap:miss:psrr_cold.
     - psrr_1k at 27 °C; the resistor study at −40 °C
   * - 3
     - At ss_rhigh, −40 °C, 3.3 V the psrr deck's operating point and
       source stepping failed, ngspice's transient fallback stopped
       before the cell settled, and the check accepted a point drawing
       24.1 µA (22.6 µA without C3); a 2 ms transient settles at
       2.36 µA. Cold PSRR figures may come from such a point.
     - low
     - None yet; added to cuttap:miss:high_current_state.
     - the resistor study at −40 °C
   * - 4
     - Cases worked without a failure: PSRR at 27 °C and 3.3 V on the
       crossed capacitor and resistor corners (−43.7 dB or better), at
       85 °C and 125 °C (−45.9 dB or better), with C3 from 296 fF to
       461 fF (−43.8 dB or better, the kit's MIM corners giving 327 to
       421 fF); settling after a 10 µs ramp to 2.5 V within 78.9 µs at
       nine of ten points, C3 moving it by about 1 µs; 1 µs steps from
       2.5 V to 5.5 V and back, recovered within 29.1 µs; drop-outs to
       0 V and 1 V, recovered within 44.0 µs; y4 between −0.28 V and
       4.07 V in every event; no ringing of the PTAT loop. Outside row 4,
       PSRR reads −34.5 to −36.7 dB at 5.5 V and 125 °C, flat from
       100 Hz and the same without C3, and −25.8 to −32.1 dB at 2.5 V.
       Not run: the 10 ms ramps, a line sweep at 125 °C and settling at
       fs, 125 °C.
     - none
     - None needed.
     - settling, upset_recovery, no_dead_state
   * - 5
     - C3 moves ctat_ringing from 0 to 1 crossing at all 15 points: a
       0.1 V step of the supply now reaches y4 through C3 as well.
     - low
     - None needed: the row allows 2, and without C2 the loop still
       rings 3 to 31 times, so c2_removed is caught.
     - ctat_ringing; fault c2_removed
   * - 6
     - In the resistor study at d1e7e17 the startup bench at fs with high
       passives, 125 °C, 2.5 V crawled through its slow ramp at about
       0.2 µs and 39 Newton iterations a step, and was stopped after
       41 minutes. Near 0.3 V of supply the M4 branch is off, y4 floats
       between the cascodes, and C3 carried it along with the supply.
     - medium
     - C3 on x4, which the 64 units of M4 hold: the same deck, its
       netlist edited, runs in 157 s, against 141 s without C3. x4
       carries the branch current of pb, and 1 nA into it moved
       vref_2p0 by 6.1 mV at fs against 6.2 mV into pb on the
       extraction of dca47d7.
     - the resistor study; no_dead_state
