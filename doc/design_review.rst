Design review
=============

This table follows the plan's design review, with one row for each of its cases and two more from the second review (rows I8.1 and I8.2).
Each row names the test or run that must cover the case and gives its state.
A row stays open until that test exists and passes in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - No.
     - Failing case
     - Severity
     - Covered by
     - State
   * - 1
     - Qz and Qx2 take base current from VREFA and VREFB. Behind a plain diode reference this moves Iz by up to -6.5 % at (20, 2) uA, and the trim cannot remove an error that follows Iz.
     - critical
     - benches/squaring_reciprocal/transfer.sp at (20, 2) uA, every corner. scripts/hand_analysis.py (reference terms against ngspice) and the hand_analysis tests in crates/panloop.
     - covered on the schematic. One super source follower drives VREFA and Rt hangs VREFB from it. benches/squaring_reciprocal/transfer.sp reads -0.35 % at (20, 2) uA at tt, -0.71 % at ss_cold and +0.02 % at ss_hot on the schematic runs of 2026-12-22 (doc/squaring_reciprocal.md). scripts/hand_analysis.py (make test, 2026-12-23) predicts the reference terms: Qx2's base current in Rt +0.23 % at tt and +0.55 % at ss_hot at (20, 2) uA, and zero for the buffer, whose drop is common to both bases. In the unbuffered loop with 12 kohm behind VREFA it predicts -10.59 % at tt against -10.58 % from ngspice. The extracted cell is not run yet.
   * - 2
     - The kit's npn13G2 cell is Nx = 1 only, so a fault drawn as Nx = 2 cannot pass LVS and never reaches the transfer row.
     - critical
     - [[fault]] doubled_emitter, caught by spec:transfer_error_typical
     - open. The fault is written as a unit-count change of Qy in netlist and layout and comes with the full layout.
   * - 3
     - The compiler never builds the trim, the reference buffer or the Ix split, so the compiled cell cannot be the block of use case 1.
     - critical
     - Same-block test in crates/panloop (pending row unbuilt:compiler:same_block), netlists matched device for device and GDS XOR-clean
     - open
   * - 4
     - Our own Magic fallback leaves one loose emitter per npn13G2 and swaps le and we. Only signoff's extraction repairs both.
     - critical
     - kpex comparison with signoff's extraction on the loop core, wiring capacitance within a stated ratio (pending row unbuilt:extraction:kpex)
     - open
   * - 5
     - With a constant trim current, a +25 % trim at 27 C becomes +6.6 % at -40 C and -5.4 % at 125 C. The corner rows only run at mid code.
     - major
     - benches/squaring_reciprocal/mismatch.sp moves each trimmed sample to -40 C and 125 C (row trimmed_extremes)
     - covered on the schematic. mismatch.sp moves each of 40 trimmed samples to -40 C and 125 C in the same run and walks the transfer grid there. The trim current is a PTAT copy through a resistor of Rt's own segment, and the worst sample reads 3.98 % at -40 C against the 5 % row (whole ``signoff run``, 2026-12-23, doc/squaring_reciprocal.md). The trim step varies by under 2 % from -40 C to 125 C (``make trim``, 2026-12-23).
   * - 6
     - An in-cell Ix mirror holds IX at one Vgs, draws 2 Ix from VDD and leaves 2 % to 6 % mismatch that a trim at another current cannot remove.
     - major
     - transfer.sp, ac.sp (gain 2 with both pins driven) and mismatch.sp, with IX and IXB fed from an sg13_hv mirror in the fixture
     - partly covered. The fixture of every squaring_reciprocal bench feeds IX and IXB from one sg13_hv_pmos mirror, and ac.sp reads a gain of 2.002 to 2.012 over the five corners on the schematic runs of 2026-12-22 (doc/squaring_reciprocal.md). mismatch.sp is not built yet.
   * - 7
     - With one fixed cascode gate, VCE of Qz falls by 0.5 V over its current range. Qz saturates at (20, 2) uA, and the window top sits 90 mV short at ss_cold.
     - major
     - transfer.sp over the whole grid (row vce_max), with vce_min_v printed beside it
     - covered on the schematic. Cascode gates follow a Vbe-following reference stack. transfer.sp gives VCE from 0.570 V to 0.989 V over the grid and five corners on the schematic runs of 2026-12-22 (doc/squaring_reciprocal.md) (row vce_max, 1.2 V). The extracted cell is not run yet.
   * - 8
     - The 12/4/36 sizing needs about 3940 um2 before routing, DAC and PTAT source, and 6/2/18 misses the 2500 um2 stretch.
     - major
     - Row area on the whole cell. Pitch from a DRC-clean npn13G2 array. doc/floorplan.md
     - partly covered. The npn13G2 array loop_core (6/2/18 units, pitch 5.3 um x 5.71 um with abutted tie rings, 1766.8 um2 with the PTAT row) and the ten row test cells pass signoff drc, lvs, pex and lef (whole ``signoff run``, 2026-12-23). doc/floorplan.md plans them as a stack of 56.00 um x 63.57 um, 3559.9 um2, 440 um2 under the 4000 um2 row and 1060 um2 over the 2500 um2 stretch row. The area row stays open until the whole cell is drawn and routed.
   * - 9
     - The sensor's delta-Vbe core can rest at zero current, and nothing checked power-up.
     - major
     - benches/temperature_sensor/startup.sp from the zero state, every corner. [[fault]] sensor_startup_removed
     - open
   * - 10
     - Only the squaring cell had a VCE row, while a sensor core with its collector at VDD - Vgs sits near 2.6 V.
     - major
     - Rows vce_max of vector_magnitude and temperature_sensor
     - open
   * - 11
     - A trim range of +/-30 % is smaller than 3 sigma of the 6/2/18 loop (9.4 %) plus the other terms.
     - major
     - mismatch.sp prints the code of each sample. Characterisation at codes 0, mid and 63.
     - partly covered. mismatch.sp prints each sample's code. Over 40 samples the codes run from 12 to 55 and the untrimmed sigma is 12.3 % with the kit's mismatch libraries (whole ``signoff run``, 2026-12-23, junctions in loop_core). In ln Iz the spread is 0.123 sigma, and the range of -0.359 to +0.341 (``make trim``, 2026-12-23) covers 2.93 sigma of a high Iz and 2.78 sigma of a low one, short of 3 sigma on both sides. The earlier sample set of the same seeds, before loop_core's dummies drew mismatch, gave 3.0 and 2.85 sigma. The untrimmed sigma is above the 9.4 % of the HBT area factor alone, and the cause was not traced.
   * - 12
     - The quiescent budget had no line for the level-shift followers, the reference buffers or the PTAT source.
     - major
     - benches/squaring_reciprocal/supply.sp at every corner including ff at 3.6 V (row quiescent_current)
     - covered on the schematic. supply.sp runs at codes 0, 32 and 63 and at code 63 with the trim off, and reads 79.3 uA to 97.95 uA (code 63 at ff_hot) over the five corners (whole ``signoff run``, 2026-12-23, with the IY level shift), itemised by branch in the datasheet.
   * - 13
     - Both startup rows timed settling to the current's own final value. A core stuck at leakage then passes in a few microseconds, and the DC temperature sweep still finds the conducting state.
     - critical
     - startup.sp of both cells at every corner, settling to the conducting-state value. [[fault]] sensor_startup_removed must fail row startup.
     - partly covered. benches/squaring_reciprocal/startup.sp settles to the operating point of the same run, which measure.py first checks against Ix^2 / Iy within 5 %, and prints no figure if Iz never stays within 1 % of it. It runs at the mid code and at code 0 and reads at most 5.05 us (ss_cold) on the whole ``signoff run`` of 2026-12-23 (doc/squaring_reciprocal.md). Without the trim core's start-up device the bench leaves no figure at tt, ss_cold and ff_cold. The sensor's bench is not built.
   * - 14
     - Stability was planned at Ix = Iy = 10 uA only. At (2, 20) uA the pole at n3 drops about five times, and a 45 degree margin can fall near 25 degrees while every other row passes.
     - major
     - step.sp (row step_overshoot) at the four extremes and five corners. scripts/loop_margin.py (make margins, run by CI) at the same points.
     - covered on the schematic. step.sp runs the eight steps at the four extremes at every corner and reads at most 13.1 % (ff_cold) on the schematic runs of 2026-12-22. scripts/loop_margin.py measures all four loops at the four extremes and five corners, and the least of the 80 margins is 62.8 degrees, on n3 at ff_hot and (2, 20) uA (make margins, 2026-12-22, doc/squaring_reciprocal.md). The extracted cell is not run yet.
   * - 15
     - A ramp from all nodes at zero starts the sensor core even without its start-up device, so the startup row cannot see the device missing.
     - major
     - temperature_sensor startup.sp in both runs (ramp, and nodesets at the zero-current state), every corner. VDD sweep without the device, recorded in this document.
     - open
   * - 16
     - A 45 degree margin already allows 23 % overshoot in a two-pole loop, above the 20 % row, and extraction lowers the margin further.
     - major
     - scripts/loop_margin.py (60 degree target) and step.sp at the same point
     - partly covered. Every margin meets 60 degrees on the schematic, the least being 69.2 degrees (make margins, 2026-12-23, with the IY level shift and CFY), and with the extracted array in place of its schematic, the least being 63.8 degrees (make margins-extracted, same run). With an estimate of LSY's NWell capacitance, which no netlist carries yet, the n2 loop keeps 61.2 degrees with the extracted array. The comparison of a margin with the extracted step response at the same point waits for the whole layout.
   * - 17
     - A monotonic step gives an overshoot near zero whose sign follows solver tolerance, and signoff fails a negative figure under a lone max.
     - major
     - Test of the overshoot measure in make test, on a monotonic and an overshooting waveform
     - covered. benches/squaring_reciprocal/test_measure.py (run by make test) gives zero for a monotonic response, 25 % by hand for a rising and a falling ring, zero for an undershoot before a rise, and no figure for a response 1.01 % off at the end of its window.
   * - 18
     - A +10 % step at Ix = 20 uA takes Ix to 22 uA and Iz to 242 uA, outside the rated inputs, and can starve the n1 sink.
     - minor
     - step.sp steps between each extreme and a point 10 % inside the range (2 to 2.2 uA, 20 to 18 uA)
     - covered on the schematic. step.sp moves IX and IXB between 2 and 2.2 uA and between 20 and 18 uA, with the extremes reached by slow ramps, so the cell never sees an input outside 2 uA to 20 uA.
   * - 19
     - The plan took (2, 20) uA as the worst point of the n3 loop. With both emitters on n3 the low points are (2, 2) uA for n3 and (2, 20) uA for n1.
     - minor
     - Hand calculation of one margin, with its loading stated, against the loop-margin script (scripts/test_loop_margin.py, make test)
     - covered on the schematic. The hand model of the n1 loop at tt and (2, 20) uA, with its loading stated in doc/squaring_reciprocal.md, gives 10.50 MHz and 82.6 degrees against 10.54 MHz and 80.5 degrees from the script. Over the 80 margins, both loops cross 0 dB lowest at (2, 2) uA, but their margins are least elsewhere: n3 at (2, 20) uA (at (20, 20) uA at ss_cold) and n1 at (20, 20) uA at every corner.
   * - 20
     - With self-heating on, a plain operating point fails ('temperature limiting function received NaN'), even from a nodeset of the solution.
     - major
     - Every bench at every corner on the extracted cell, each point reached by continuation from (10, 10) uA
     - covered on the schematic. transfer.sp and step.sp reach every point by a dc sweep of one walk source that starts at (10, 10) uA, and the other benches solve only at (10, 10) uA, where a plain operating point converged at every corner. Self-heating stays on. The extracted cell is not run yet.
   * - 21
     - VCE = Vbe + 0.1 V to 0.3 V cannot hold for Qz, because its cascode Vgs moves by 0.3 V over its current range.
     - minor
     - transfer.sp prints vce_max_v and vce_min_v
     - covered on the schematic. transfer.sp prints vce_max_v and vce_min_v, and Qz's cascode is 40/0.5 um.
   * - 22
     - The n1 sink carries 2.2 uA to 220 uA. At 20/1 um it ran in triode at (20, 2) uA and kept only 0.05 V of margin at ss_cold.
     - major
     - transfer.sp and step.sp at (20, 2) uA, every corner
     - covered on the schematic. The N1 sink is 60/1 um. At ss_cold and (20, 2) uA it has 0.62 V across it and 0.96 V on its gate, and transfer.sp and step.sp meet their rows at (20, 2) uA at every corner on the schematic runs of 2026-12-22 (doc/squaring_reciprocal.md). At ff_hot it runs in triode there (0.25 V) and the error is still -0.21 %.
   * - 23
     - The budget asked 50 MHz of each loop, though 23 MHz to 37 MHz Qx loops met the 10 MHz row. Margins of 31 to 40 degrees still gave at most 7.4 % overshoot, so the step row alone hides a poor margin.
     - minor
     - scripts/loop_margin.py at the four extremes (60 degree target)
     - covered on the schematic. Every one of the 80 margins is 69.2 degrees or more on the schematic and 63.8 degrees or more with the extracted array (make margins and make margins-extracted, 2026-12-23, with the IY level shift, CFY at 4 x 4 um and the resistors drawn as segments; one extracted point measured alone after its walk failed, doc/squaring_reciprocal.md). At (10, 10) uA the Qx loops cross 0 dB above 20 MHz at every corner, n1 at 21.7 MHz to 36.9 MHz and n3 at 40.4 MHz to 124 MHz (`scripts/loop_margin.py --points 10,10 --loops n1 n3`, 2026-12-23), and ac.sp gives 19.3 MHz to 33.5 MHz of bandwidth there (whole ``signoff run``, 2026-12-23).
   * - 24
     - The area budget had no line for about 1.5 pF of compensation, about 1000 um2 as MIM.
     - major
     - Row area. doc/floorplan.md with MIM over the array.
     - partly covered. sr_mim holds all five capacitors (1549 um2 of MIM) in 43.80 um x 41.80 um on Metal5 and TopMetal1 only, and passes signoff drc, lvs, pex and lef (whole ``signoff run``, 2026-12-23). doc/floorplan.md places it over the array and the rows, where it takes no area of its own. The whole cell with the MIM over it is drawn in the next issue.
   * - 25
     - Separate VREFA and VREFB buffers leave a MOS offset of about 1.5 mV sigma that a PTAT trim cancels only at 27 C. The worst trimmed sample reached 4.28 % against the 5 % row.
     - major
     - mismatch.sp (row trimmed_extremes). The datasheet splits the residual by source.
     - covered on the schematic. One buffer drives VREFA and Rt hangs VREFB from it, so no MOS offset between two buffers enters the difference. The worst of 40 trimmed samples reads 3.98 % at -40 C and 2.71 % at 125 C (whole ``signoff run``, 2026-12-23). The datasheet splits it into the nominal cell's own error at -40 C and 125 C (0.70 % and 1.05 % without mismatch, ``signoff sim ... mismatch --samples 0``, 2026-12-23) and the part that mismatch adds (0.76 points sigma at -40 C). The mismatch part is not split further by device.
   * - 26
     - The buffer on the Rt side must carry up to 32 LSB (about 4.3 uA at 125 C) from a 5 uA bias. At code 0 and 125 C the first step grew to 1.31 %.
     - minor
     - Characterisation at codes 0, 32 and 63 at ss_cold and ff_hot
     - covered on the schematic. FS sinks 20 uA, so FO still carries 7.3 uA at code 0 and ff_hot. The characterisation at all 64 codes (``make trim``, 2026-12-23) gives a worst DNL of 0.33 LSB and steps within 2 % of each other from ss_cold to ff_hot.
   * - 27
     - The trim adds about 1700 um2, which with the array, MOS rows and compensation puts the 4000 um2 row at risk.
     - major
     - Row area. doc/floorplan.md places the trim before the rest is drawn.
     - partly covered. The trim's devices are drawn: sr_trim (84.9 um2), sr_dac (258.7 um2), sr_dac_low (78.7 um2), the trim's pmos in sr_pmos, and Rt with the core's five segments in sr_resistors, all passing signoff drc, lvs, pex and lef (whole ``signoff run``, 2026-12-23). The whole stack fits 4000 um2 with 440 um2 left (doc/floorplan.md).
   * - 28
     - ``set rndseed=N`` in .spiceinit did not repeat the agauss draws, so a Monte Carlo script seeded that way cannot be repeated.
     - minor
     - Test that runs one sample twice with ``.options seed=N``
     - covered. scripts/test_kit_sim.py (make test) runs one npn13G2 under the kit's mismatch libraries twice with ``.options seed=7`` and gets the same Vbe, and once with seed 8 and gets another (0.7292 V and 0.7251 V in a run of 2026-12-23). The mismatch bench is seeded by signoff.
   * - 29
     - Jumping between trim codes inside one DC solution did not converge for some samples.
     - minor
     - mismatch.sp completes every sample at every temperature, with bits switched make-before-break
     - covered on the schematic. mismatch.sp switches bits make-before-break within a dc sweep that starts from the last solved code at 10/10 uA, and every one of the 40 samples closed its search (2 to 5 codes) and walked the grid at -40 C and 125 C (whole ``signoff run``, 2026-12-23).
   * - 30
     - The mid-code current is a PTAT copy too. A trim source that never starts leaves the mid code nominal, and the part ships untrimmed at 8.3 % sigma.
     - major
     - benches/squaring_reciprocal/startup.sp at mid and lowest code, every corner (row startup)
     - covered on the schematic. startup.sp runs at the mid code and at code 0, and code 0 moves ln Iz by -0.36 against at least 0.179 at every corner (whole ``signoff run``, 2026-12-23). Without TST the core stays off at tt, ss_cold and ff_cold and the row gets no figure. signoff does not count that as a caught fault, so scripts/test_trim_startup.py stands in (signoff/pending).
   * - 31
     - npn13G2 beta is about 250 at hbt wcs and 125 C, not 500. Qx2's base current through Rt then costs about 0.75 % at ss_hot.
     - minor
     - scripts/hand_analysis.py at ss_hot against ngspice, and the hand_analysis tests in crates/panloop
     - covered on the schematic. The hand analysis reads beta from the kit's card per corner and temperature: 254 for Qx2 at ss_hot and (20, 2) uA, where Qx2's base current through Rt (2.07 kohm) costs +0.41 %. scripts/hand_analysis.py (make test, 2026-12-23, with the trim) holds the prediction within 0.05 points of ngspice at (2, 20), (10, 10) and (20, 2) uA at tt and ss_hot, and it lands within 0.046 points, most of it the trim's mid-code shift (doc/squaring_reciprocal.md).
   * - 32
     - Read as percentages, the +/-35 % range is missed on the low side (the probe reached +41.8 % to -28.7 %).
     - minor
     - Characterisation at codes 0, 32 and 63, with the range stated in ln Iz (at least +/-0.30)
     - covered on the schematic. The range is stated in ln Iz: -0.356 to -0.362 at code 0 and +0.337 to +0.344 at code 63 over the five corners and from -40 C to 125 C (``make trim``, 2026-12-23).
   * - 33
     - The probe's devices alone take about 5600 um2 and a stacked floorplan about 10,700 um2, against the 4000 um2 row. About 2560 um2 of it is long-gate trim devices.
     - critical
     - doc/floorplan.md itemised against the block budget before layout. Row area.
     - partly covered. Every device of the cell is drawn as a row test cell, and doc/floorplan.md plans the stack from their measured sizes at 3559.9 um2, with no lever of the plan needed. The planned stack passed the kit's DRC deck unrouted in a one-off run. The area row is judged on the whole routed cell in the next issue.
   * - 34
     - A loop-array row holds 8 active units between its dummies, so a 1:8 PTAT core cannot be one more row. Its centroid would sit two row pitches from the array centre.
     - major
     - Floorplan from measured rows. Primitive checker tests on the grouped array.
     - covered. The trim's core is 1:6, so TA and REF take the two centre columns of a fifth loop_core row and TB's six units sit around them, inside the loop array's ring. The row is its own common-centroid group in blocks/loop_core.toml and in checks/cells.toml, which names its junctions (TA, TB, REF). ``make check-primitives`` (2026-12-23) passes both groups, with TA and REF each 2650 nm, half a pitch, from the row centre. The whole ``signoff run`` of 2026-12-23 passes drc, lvs, pex and lef on the array, 56.0 um x 31.55 um (1766.8 um2), and doc/floorplan.md takes that size. The checker's tests (tests/cases/checker/arrays.toml) pass a five-row array with both groups and fail it with REF missing, with an extra junction, or with REF 1.5 pitches off.
   * - 35
     - The N1 and N3 emitter tracks run side by side in every row of loop_core (43.5 fF from N1 to N3, 23.4 fF from CZ to N3), which puts poles near 140 MHz at the worst n3 and n1 points.
     - major
     - Loop-margin script on the extracted rows and on the extracted cell, against the 60 degree target
     - covered for the array. Emitter tracks end at their last via, Qy and Qx2 sit in the two centre columns, and band lines share the band's height with long and short tracks in turn. signoff's extraction (``signoff extract``, scripts/coupling.py, 2026-12-23) now gives 7.5 fF from N1 to N3 (43.5 fF before), 0.3 fF from CZ to N3 (23.4), 1.2 fF from N2 to VREFB (40.1) and 1.1 fF from CX1 to CX2 (40.1). ``make margins-extracted`` (2026-12-23) measures all 80 points with the extracted array in place of its schematic: every one meets 60 degrees, the least 63.8 degrees on n1 at ff_cold and (20, 2) uA after the IY level shift (64.6 degrees on n3 before it), and fifteen points lost more than 5 degrees against the schematic (at most 9.0, n2), listed in doc/squaring_reciprocal.md. The first extracted run left n3 at 57.8 and the buffer at 56.5 degrees there. The band lines and larger IXB and buffer capacitors (0.73 pF, 0.38 pF) mended that, and every bench was run again on the schematic. The margins on the whole extracted cell need the layout.
   * - 36
     - The doubled-emitter fault as twice Qy's units does not build, because 34 units do not fill 4 x 8.
     - major
     - [[fault]] doubled_emitter, a point-symmetric pair of dummy units wired into Qy in netlist and layout, fails spec:transfer_error_typical
     - open (pending row unbuilt:fault:doubled_emitter)
   * - 37
     - The emitter wiring bound left out the vias. The tracks, vias and spines of loop_core give about 91 uV between Qy and Qx2 at (2, 20) uA, -0.34 % of Iz at typical and -0.69 % at worst case, and signoff gives an npn13G2's wires no resistance.
     - major
     - Own resistance network with its tests, standing in under a 'tool:' pending row. Transfer bench point at (2, 20) uA with the network inserted.
     - covered for the array. Every loop unit has 8 Via2 to its emitter track and every N3 tap 8 Via3, as many as the slots hold: a fifth Via2 column failed V2.c1 at 60 vias in a one-off drc run (2026-12-23). The library builds the network of the array's wiring from the geometry it draws (crates/panloop/src/wiring.rs, with tests of a hand value, a split net and garbled input), and its N3 figures agree with KLayout's own pex module within 3 % (scripts/test_wire_resistance.py). ``make wiring-transfer`` (2026-12-23) gives -0.119 % at (2, 20) uA at tt with typical values and -0.325 % at ss_cold with high-end values, within the 0.35 % budget (rerun with the IY level shift, -0.324 % before). signoff's extraction still carries no wiring resistance, and the pending row squaring_reciprocal:pex:loop_core names the network as the stand-in.
   * - 38
     - The feedback drains are the pins IX, IXB and IY, so with every signal pin on the lower edge their spines cross the bias, buffer, DAC and resistor rows.
     - minor
     - LEF pin places. Extracted capacitance of the three nets in the datasheet.
     - open
   * - 39
     - The mid code is the difference of a 32-LSB DAC sink at VREFB and a fixed source of the same size, and VREFB moves from 0.85 V to 1.43 V over the corners. With 0.5 um bit devices the mid code moved Iz by +7.0 % at ss_cold and -4.6 % at ff_hot.
     - critical
     - Trim characterisation of the mid-code shift against a copy with It = 0, at five corners and three temperatures
     - covered on the schematic. Both copies sit under cascodes gated by VREFA, the DAC's reference diode TNR is the MSB's size under its own cascode diode, and the bits are 2/1 um fingers. The mid-code shift against a copy with It = 0 is -0.031 % to -0.049 % over the five corners and from -40 C to 125 C (``make trim``, 2026-12-23).
   * - 40
     - The supply bench ran at the mid code only, while code 63 draws about 31 LSB more, and the LSB at ff_hot is 1.47 times its 27 C value.
     - major
     - supply.sp at codes 0, 32 and 63, five corners (row quiescent_current)
     - covered on the schematic. supply.sp takes the largest of codes 0, 32 and 63 and the trim-off state. The core current at ff_hot is 1.47 times its tt value and code 63 draws 97.95 uA there (whole ``signoff run``, 2026-12-23, with the IY level shift).
   * - 41
     - The reference stack's junction REF had no place in the layout, because the loop rows and a 1:7 PTAT row fill every slot.
     - major
     - Primitive checker on the array with its PTAT row, REF named in checks/cells.toml. doc/floorplan.md
     - covered. REF takes the other centre column of loop_core's PTAT row beside TA. checks/cells.toml names it in the ptat group, and ``make check-primitives`` (2026-12-23) finds it there, half a pitch from the row centre. The cell's schematic takes every junction, REF included, from loop_core's netlist (XARRAY), so the simulated REF is the drawn one.
   * - 42
     - vce_max read only the loop junctions and REF, so a PMOS-loaded delta-Vbe core with its collector near 2.3 V would pass. The hand-analysis comparison asked for collector-base voltages a volt apart, outside the cell's window.
     - major
     - transfer.sp with the VCE of every npn13G2 listed from the block description. A hand-analysis comparison point with collector-base voltages about 0.6 V apart inside the VCE window.
     - covered over the transfer grid on the schematic, open during power-up. The trim core's collectors sit about one Vbe above VSS (TA diode-connected, TB under the cascode TNB). benches/squaring_reciprocal/transfer_deck.py writes one VCE line for each junction of the committed netlist into transfer.sp, and make test fails when the deck differs. Over the transfer grid the largest VCE of every npn13G2 is 1.043 V, Qy's at ss_cold, now that its collector is the IY pin (whole ``signoff run``, 2026-12-23). During power-up with the inputs present, the IY pin rises towards VDD before the IY loop regulates, so Qy fails the rule (row vce_startup, not yet printed by the startup bench). scripts/hand_analysis.py (make test, 2026-12-23) holds the forward Early term at a point with VCB +0.4 V and -0.2 V, every VCE inside 0.4 V to 1.2 V.
   * - 43
     - The emitter-wiring network only printed a change on a schematic copy, so every signed-off transfer figure stays optimistic by 0.34 points at typical and 0.69 at worst case.
     - major
     - ``signoff run`` with ``extracted`` on the whole cell, on an extraction that carries the network
     - open
   * - 48
     - Without the trim core's start-up device the startup bench found no conducting state and its post script exited with an error. signoff counts that as a crash, and a crash is never a catch, so the fault trim_startup_removed was never counted.
     - major
     - [[fault]] trim_startup_removed, caught by spec:startup in signoff's faults check. The tests of benches/squaring_reciprocal/measure.py and scripts/test_trim_startup.py.
     - covered on the schematic. measure.py prints settle_us as the window's length (30 us, over the 20 us limit) when Iz never stays within 1 % of a valid conducting-state value, and refuses a window that is not longer than the limit. In the whole ``signoff run`` of 2026-12-23 with the recommended input mirror, the faults check passed 3 of 3. Without TST the lowest code never settled at tt, ss_cold and ff_cold (settle_us = 30), while the mid code settled, as the plan expects of a dead trim source.
   * - 49
     - The worst trimmed extreme of 200 samples reached 4.92 % at -40 C, mostly from the fixture's input mirror, whose gain error moves with current and temperature after a trim at one point.
     - major
     - The 200-sample run with the worst samples split by source (scripts/mismatch_split.py). source_drift_pct and cell_drift_pct printed by the mismatch bench for every sample. The recommended input circuit stated in the datasheet and used as the fixture.
     - partly covered. In our own draw of 200 samples (seed 3131) with the 8/2 um fixture mirror the worst was 4.50 %, and in each of the five worst the fixture caused the drift (doc/squaring_reciprocal.md, Mismatch). The recommended mirror is now 16/4 um, which halves its drift. The same 200 samples then read 5.22 % in one sample (31310074), where the code search missed by 1.72 % at the major carry (row 50). The 40-sample row reads 2.78 %.
   * - 50
     - Under mismatch the trim's major carry reaches about 4 designed steps, and 17 of 200 searches ended more than half a step from zero.
     - minor
     - ``scripts/trim_characterise.py --mismatch 40`` (``make trim-mismatch``), which walks codes 24 to 40 on the spec's 40 samples
     - open. 13 of 40 samples have a step above 2 designed steps (largest 3.41 at 31 to 32) and 7 reverse at code 32. The binary bits' Vth mismatch explains it. The fixes are weighed in the datasheet (Trim characterisation), and the DAC is to be redrawn with its upper bits thermometer-coded before issue 24 draws it.
   * - 51
     - The sensor's one-point trim fitted a Vbe offset. The kit's hbt corners scale IS, so the Vbe shift is proportional to temperature, and the large errors are gains from mismatch (Iptat 5.1 % sigma, the cell's untrimmed gain about 10 %). An offset fit turns a 5.1 % gain into -2.25 C.
     - critical
     - The temperature sensor's residual bench, at five corners and over 40 fixed-seed samples each trimmed on its own, with a gain fit at 27 C
     - open. The sensor is not built (pending rows temperature_sensor:*), and no issue for it is filed yet. The cell's untrimmed gain over 40 samples is 10.5 % sigma at mid code in the whole ``signoff run`` of 2026-12-23, which the sensor's gain fit must remove.
   * - 52
     - At mid code the trim balances 32 LSB against 32 LSB, and under mismatch that balance drifts with temperature. In a probe of 20 seeds it left the sensor 1.04 C sigma after a gain fit, against 0.02 C with both trim currents moved to VREFA.
     - major
     - The cell's TRIMOFF pin and its characterisation (``make trim``, scripts/test_trim_characterise.py). The sensor's residual over 40 samples, with the cell's trim off.
     - partly covered. TRIMOFF steers the fixed source and the DAC to VREFA through four switches. ``make trim`` on 2026-12-23 reads the trim-off state within 0.0002 % of a copy with It = 0 at the five corners and at tt at -40 C and 125 C, and fails beyond 0.1 %. The supply bench (97.95 uA at ff_hot, code 63, trim off) and the startup bench (at most 5.06 us, at ss_cold) run the trim-off state in the whole ``signoff run`` of the same day. The sensor's residual is not run, because the sensor is not built.
   * - 53
     - The sensor's startup bench was to check Iptat the same way as the cell's, whose post script then exited with an error on a miss, which signoff counts as a crash. A dead core's operating point can also land at zero.
     - major
     - The sensor's startup bench, settling against UT ln 8 / R from a resistor copy in the same deck and printing the window on a miss. The fault sensor_startup_removed in signoff's faults check.
     - open. The sensor is not built. The cell's own startup measure already prints the window on a miss (row 48), and the sensor's bench is to follow it. The fault stays on signoff/pending (unbuilt:fault:sensor_startup_removed).
   * - 54
     - The cell's IY node sat at 2.62 V to 2.67 V at ss_cold and 3.0 V, which leaves 0.33 V to 0.38 V for the source. A plain pmos copy moves 1.2 % (about 2 C) across that range, a cascoded copy cannot stay saturated, and a part trimmed at 3.3 V and read at 3.0 V moves about 1.3 C.
     - major
     - The cell's pin voltages and their room below VDD, which benches/squaring_reciprocal/transfer.sp prints at every corner (ix_room_v, ixb_room_v, iy_room_v). The sensor's residual at 3.0 V, 3.3 V and 3.6 V after a trim at 3.3 V.
     - partly covered. The pmos level shift LSY lifts IY to the N2 follower's gate, and Qy's cascode is gone, because the shifted pin leaves it no room. In the whole ``signoff run`` of 2026-12-23 IY is at most 1.731 V at ss_cold (1.269 V below VDD), and every row that the benches print holds on the schematic. IX leaves the least room, 0.811 V at ss_cold. Every signal input of the benches now comes from a 16/4 um pmos mirror of the fixture. The sensor's copies and its residual at three supplies wait for the sensor.
   * - 55
     - The sensor's issue could not close on its own, because its whole-sensor DRC and LVS need the cell's layout, which is not drawn yet.
     - minor
     - signoff drc, lvs and pex on the sensor core cell (the delta-Vbe core, the Vbe / R2 branch and their 1:8 array) before the whole sensor
     - open. Neither the sensor core cell nor the squaring cell's whole layout (issues 24 and 25) exists yet. The sensor's issue is to sign off the core cell first.
   * - 56
     - A resistor drawn as n segments carries 2 (n - 1) more heads than one body of its length, and LVS compares only the summed length, so the extracted cell would simulate RE 2.65 % and the compensation resistors 5 % to 7 % above the schematic.
     - major
     - The schematic describes every split resistor as its segments (``segments`` in blocks/squaring_reciprocal.toml), and the block refuses a resistor row that draws another count. Every bench and the loop margins rerun on the schematic.
     - covered on the schematic. RE is eight rhigh segments of 3.25 um, RCX1 three and RCX2 and RCY six rppd segments of 3.4 um (10.2 um and 20.4 um), and the whole ``signoff run`` and ``make margins`` of 2026-12-23 meet every row that they print (doc/squaring_reciprocal.md, Results). The extracted cell is not run yet.
   * - I8.1
     - The startup figure passes a sensor that never starts. At ss_cold with a weak start-up device, Iptat stays at leakage and the bench takes that level as the final value.
     - critical
     - startup.sp of both cells at every corner, settling to a conducting-state value that is checked against the design equation
     - partly covered. Same case as row 13. The squaring cell's startup bench settles to a conducting-state value checked against Ix^2 / Iy, at the mid code and at code 0 (whole ``signoff run``, 2026-12-23). The sensor's bench is not built.
   * - I8.2
     - Loop stability was planned at 10 uA only, while unequal inputs are worse. At (2, 20) uA the pole at n3 drops about five times.
     - major
     - step.sp (row step_overshoot) and the loop-margin script at the four extremes of Ix and Iy, every corner
     - partly covered. Same case as row 14 (and rows 16 and 19). step.sp meets row step_overshoot at the four extremes on the schematic. The loop-margin script is not built yet (pending row unbuilt:analysis:loop_margin).

Cases from the second review
---------------------------

Both cases held for the plan as first written.
The plan and the locked specification already carry the fix, as rows 13 and 14 record.
Both stay on signoff/pending until their benches run on the extracted cell.

Faults
------

Each fault of the specification is planted in a copy of the project by ``signoff run``, which checks that the named check passes on the clean copy and fails on the patched one.
The whole run of signoff/squaring_reciprocal.toml made on 2026-12-23 passed array_spacing, no_guard_ring and trim_startup_removed.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Patch
     - Caught by
   * - array_spacing
     - tests/faults/array_spacing.patch moves the Metal1 emitter bar of every dummy to 0.1 um from its collector strip (M1.b is 0.18 um)
     - drc on loop_core
   * - no_guard_ring
     - tests/faults/no_guard_ring.patch leaves the Activ and contact rows of the guard ring out of every HBT array
     - ``make check-primitives``, which prints ``FAIL guard_ring loop_core: no closed guard ring``
   * - doubled_emitter
     - not written yet (row 36)
     - spec:transfer_error_typical, once the whole layout exists
   * - open_ix_diode
     - not written yet
     - comes with the squaring-reciprocal layout
   * - trim_startup_removed
     - tests/faults/trim_startup_removed.patch leaves the start-up device TST out of the trim core
     - spec:startup, which reads the window's 30 us at tt, ss_cold and ff_cold (row 48)
   * - sensor_startup_removed
     - not written yet
     - row startup of temperature_sensor, once a VDD sweep without the start-up device shows a zero-current equilibrium
