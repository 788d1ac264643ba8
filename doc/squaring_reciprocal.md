# Squaring-reciprocal cell

The cell computes Iz = Ix^2 / Iy from the translinear loop Iz Iy = Ix Ix. It exists as a transistor-level schematic written by `panloop block` from blocks/squaring_reciprocal.toml. It has no layout yet, and the gain trim is not designed yet, so the TRIM pins are present but unconnected. Every figure below is from the schematic.

## Circuit

The loop is the alternating chain Qz, Qx1, Qy, Qx2 of npn13G2 units (18, 6, 2 and 6 units, one instance a unit). Qz and Qx1 share the emitter node N1, Qy and Qx2 share N3, Qx1 and Qy share the base node N2, and the chain ends on the reference nodes VREFA (Qz) and VREFB (Qx2).

- Each forced junction (Qx1, Qy, Qx2) has its collector held by an sg13_hv_nmos cascode, and its input current enters at the cascode drain, which is the pin (IX, IY, IXB).
- IX drives the N1 sink (SN1, 60/1 um) through the level shift LS1, and IXB drives the N3 sink (SN3, 20/1 um) through LS3. Both level shifts are 2/2 um followers at 5 uA.
- IY drives N2 through the follower FN2 with a 5 uA bias sink.
- Qz takes what is left of the N1 sink current, and its cascode CZ (40/0.5 um) delivers Iz at the IZ pin.
- The reference stack carries 5 uA through the rhigh resistor RE (0.5/26 um), the diode-connected npn13G2 unit QREF and the diode-connected nmos R1. VREFA follows BREF = EREF + Vbe, and the cascode gate VCAS sits one Vgs higher, so the emitter nodes and the collectors follow Vbe over temperature. VCE of each loop junction is then about its Vbe plus the Vgs difference between R1 and its cascode.
- VREFA is driven by a super source follower (FF, PFB, FO, FS). FF copies R1 at the same current, so VREFA lands on BREF. VREFB hangs from VREFA through the rppd resistor RT (0.5/4.6 um), which carries only Qx2's base current until the trim is added.
- Compensation uses cap_cmim capacitors: 0.6 pF with a series rppd resistor on IX (5.2 kohm), IXB and IY (10.4 kohm each), and 0.29 pF from XF to VDD in the buffer. The series resistors put a zero near the second pole of each loop at its highest current.
- Bias comes from IBIAS (10 uA) through the nmos diode B0. Its mirrors sink the level-shift, follower and buffer currents, and the pmos diode P0 feeds the stack and the buffer.

The cell holds 33 npn13G2 units, 21 sg13_hv MOS devices, 5 resistors and 4 capacitors, with no ideal element. The capacitors take 1396 um2 of MIM, above the plan's 1000 um2 for compensation. The area row is judged once the cell is laid out.

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | |
| VSS | supply | 0 V | substrate |
| IX | current in | 2 uA to 20 uA | pin at 1.33 V to 2.19 V over the transfer grid and five corners |
| IXB | current in | equal to IX | pin at most 2.10 V |
| IY | current in | 2 uA to 20 uA | pin at most 2.67 V (ss_cold, 3.0 V), so the source needs 0.33 V |
| IZ | current out | 0.2 uA to 200 uA | held at VDD/2 in the benches |
| IBIAS | current in | 10 uA | |
| TRIM[5:0] | logic in | VSS or VDD | not connected yet |

## Quiescent current

At tt, 3.3 V and Ix = Iy = 10 uA, from a one-off operating point of the supply bench's circuit on 2026-12-22 (device currents read with `show`). The branches add up to the 45.75 uA that supply.sp reports.

| branch | current |
|---|---|
| IBIAS into B0 | 10.00 uA |
| P0, pmos bias diode | 5.25 uA |
| PST, reference stack | 5.25 uA |
| PFB and FF, buffer input | 5.25 uA |
| FO, buffer output | 4.87 uA |
| LS1, N1 level shift | 4.99 uA |
| LS3, N3 level shift | 5.01 uA |
| FN2, N2 follower | 5.13 uA |
| total (row quiescent_current) | 45.75 uA |

The signal currents enter at IX, IXB and IY and leave through IZ and VSS, so they draw nothing from VDD. The plan's budget counted seven 5 uA branches and two buffer level shifts at 2.7 uA (about 52 uA). This cell draws six branches of about 5 uA from VDD.

## Headroom

At ss_cold (ss, -40 C, 3.0 V) the emitter nodes sit highest, because EREF rises with the rhigh resistor's value at the slow corner and its temperature coefficient. The node voltages at the two ends of the grid come from a one-off dc walk of the transfer bench's circuit on 2026-12-22, which is not committed. Its IX and IY agree with the pin voltages that transfer.sp prints at ss_cold (IX at most 2.189 V, IY at most 2.671 V).

| node | (20, 2) uA | (2, 20) uA |
|---|---|---|
| N1 (SN1 drain, 220 uA and 2.2 uA) | 0.619 V | 0.760 V |
| G1 (SN1 gate) | 0.960 V | 0.670 V |
| N3 | 0.644 V | 0.691 V |
| N2 | 1.407 V | 1.501 V |
| VREFA | 1.431 V | 1.431 V |
| VCAS | 2.647 V | 2.647 V |
| IX | 2.189 V | 1.830 V |
| IY | 2.558 V | 2.671 V |

The N1 sink carries 220 uA at (20, 2) uA with 0.62 V across it and 0.96 V on its gate, so it stays in saturation at ss_cold. At ff_hot N1 falls to 0.25 V at (20, 2) uA with 0.82 V on the gate, so the sink runs in triode there. The loop still holds the transfer error to -0.21 % at that point.

## Results

Runs: `signoff sim signoff/squaring_reciprocal.toml BENCH --schematic` for each bench on 2026-12-22, and the whole `signoff run signoff/squaring_reciprocal.toml` of the same day, which gave the same worst figures and ended SIGNOFF OPEN. IX and IXB are fed from one sg13_hv_pmos mirror in the fixture. The transfer error is taken against the measured pin currents, Iz Iy / (Ix Ixb) - 1.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transfer error, worst of 16 points | 2 % (tt), 5 % | 1.01 % | 1.77 % | 0.65 % | 0.91 % | 0.43 % |
| worst point (Ix, Iy) | | (2, 20) | (2, 20) | (5, 20) | (2, 20) | (5, 20) |
| error at (20, 2) uA, Iz = 200 uA | | -0.35 % | -0.71 % | +0.02 % | -0.47 % | -0.21 % |
| VCE max | 1.2 V | 0.905 V | 0.989 V | 0.800 V | 0.973 V | 0.781 V |
| VCE min | | 0.709 V | 0.740 V | 0.586 V | 0.787 V | 0.570 V |
| bandwidth, Ix to Iz at 10 uA | 10 MHz | 27.8 MHz | 28.9 MHz | 20.5 MHz | 35.7 MHz | 27.0 MHz |
| low-frequency gain | 2 | 2.008 | 2.002 | 2.010 | 2.010 | 2.012 |
| quiescent current | 120 uA | 45.75 uA | 46.16 uA | 45.21 uA | 46.43 uA | 45.32 uA |
| start-up, mid code | 20 us | 1.00 us | 1.02 us | 1.00 us | 1.00 us | 0.61 us |
| step overshoot, worst of 8 steps | 20 % | 10.8 % | 7.4 % | 8.9 % | 13.1 % | 8.2 % |

Every row except area and mismatch is met at every corner on the schematic. The start-up figure is the mid-code half of the row only. The lowest-code half needs the trim and stays on signoff/pending.

The largest overshoot comes from the steps between 20 and 18 uA with Iy = 2 uA, where Iz moves between 200 uA and 162 uA and the N1 loop is fastest. The steps at Ix = 2 uA are monotonic within 0.4 %.

Against the probe of the plan (-1.08 % at tt, -1.72 % at ss_cold, VCE 0.48 V to 1.02 V, 52 uA, 18 MHz to 25 MHz, at most 5.4 % overshoot, start-up within 1 us), two figures are worse:

- The ss_cold transfer error is 1.77 % against 1.72 %. It sits at (2, 20) uA, where Qy carries 10 uA a unit and its emitter resistance sets the error, as in the probe. The 0.05 points were not traced further.
- The worst overshoot is 13.1 % against 5.4 %, at the (20, 2) uA steps. The plan does not give the probe's compensation values. The probe's margins of 31 to 40 degrees gave at most 7.4 %, so the step figure alone does not rank two compensations (design review row 23). The loop margins below are 62.8 degrees or more, and at the (20, 2) uA steps the N1 loop has 78 to 89 degrees. A zero of the closed loop from the compensation's series resistors may explain the overshoot, but this was not checked.

### Junctions below the model's fitted Vbe range

The kit's npn13G2 model is fitted for Vbe from 0.65 V to 0.96 V. From a one-off dc walk over the transfer grid on this schematic (2026-12-22, not committed):

- At tt, Qz falls to 0.546 V at Iz = 0.2 uA (11 nA a unit), and Qx1 and Qx2 to 0.636 V at Ix = 2 uA. By hand, 0.665 V at 1 uA a unit (the plan's device table) less UT ln 90 gives 0.549 V for Qz.
- At ss_hot and ff_hot every junction lies below 0.65 V at every grid point (at most 0.62 V).
- At ss_cold every junction stays within the range (0.67 V to 0.81 V). This walk took one dc step from each grid point to the next and did not converge at ff_cold, so ff_cold was not read.

## Loop margins

scripts/loop_margin.py measures the loop gain of each feedback loop with Tian's probe: a 0 V source in series at the break and a current source into the driving net, with two ac runs. The loops and their breaks are these:

| loop | break | what it holds |
|---|---|---|
| n1 | gate of LS1, from IX | Qx1's collector current, through the N1 sink |
| n3 | gate of LS3, from IXB | Qx2's collector current, through the N3 sink |
| n2 | gate of FN2, from IY | Qy's collector current, through the N2 follower |
| buffer | gate of FO, from XF | VREFA, in the super source follower |

The other feedback in the cell is the diode connection of B0, P0, R1 and QREF, single devices that are not measured. Each run first walks the inputs from (10, 10) uA to its point with the probe in place, then starts the ac run from nodesets of every node at the walk's end. Where that operating point fails, the run starts again with every npn13G2 flagged off as the first guess. At Iz = 0.2 uA the nodesets alone fail at ss_hot and ff_hot, and the off start alone fails at ss_cold. The operating point reached must lie within 1 mV of the walk at every node, or the run gives no figure. The margin is 180 degrees plus the phase of the loop gain where it crosses 0 dB, with the phase unwrapped from 1 Hz. The target is at least 60 degrees.

Phase margin in degrees and unity-gain frequency in MHz, from `make margins` (`scripts/loop_margin.py --workers 2`) on 2026-12-22. All 80 figures were measured, and every one meets the target. The least is 62.8 degrees, on n3 at ff_hot and (2, 20) uA.

| loop | corner | (2, 2) uA | (2, 20) uA | (20, 2) uA | (20, 20) uA |
|---|---|---|---|---|---|
| n1 | tt | 85.2 / 9.56 | 80.5 / 10.54 | 81.6 / 66.3 | 76.8 / 42.6 |
| n1 | ss_cold | 86.2 / 11.03 | 83.9 / 12.19 | 88.8 / 55.6 | 80.9 / 48.7 |
| n1 | ss_hot | 85.5 / 6.43 | 82.2 / 6.94 | 85.5 / 44.7 | 78.8 / 31.9 |
| n1 | ff_cold | 83.2 / 13.09 | 77.3 / 14.77 | 78.4 / 85.5 | 73.2 / 50.7 |
| n1 | ff_hot | 81.4 / 7.86 | 78.0 / 8.42 | 88.4 / 35.1 | 68.6 / 33.6 |
| n3 | tt | 87.2 / 12.08 | 78.3 / 33.0 | 99.4 / 114.9 | 88.6 / 135.4 |
| n3 | ss_cold | 98.0 / 14.30 | 86.7 / 52.4 | 93.9 / 164.9 | 78.9 / 216.8 |
| n3 | ss_hot | 85.3 / 8.18 | 75.0 / 21.6 | 103.9 / 82.0 | 92.5 / 93.3 |
| n3 | ff_cold | 86.9 / 16.44 | 77.7 / 44.8 | 96.9 / 133.9 | 86.7 / 163.0 |
| n3 | ff_hot | 79.7 / 9.93 | 62.8 / 23.9 | 101.0 / 67.8 | 88.5 / 76.4 |
| n2 | tt | 91.9 / 12.42 | 91.1 / 58.2 | 79.0 / 9.19 | 92.1 / 355.9 |
| n2 | ss_cold | 108.5 / 18.70 | 96.9 / 93.4 | 98.0 / 10.75 | 74.0 / 497.2 |
| n2 | ss_hot | 88.2 / 8.18 | 88.5 / 34.6 | 78.8 / 6.71 | 98.3 / 218.1 |
| n2 | ff_cold | 94.7 / 17.91 | 91.1 / 84.2 | 77.8 / 11.77 | 89.2 / 505.4 |
| n2 | ff_hot | 83.6 / 9.83 | 78.2 / 34.0 | 80.8 / 8.85 | 104.7 / 206.8 |
| buffer | tt | 78.4 / 16.21 | 82.5 / 16.89 | 80.2 / 15.24 | 82.4 / 16.45 |
| buffer | ss_cold | 79.9 / 16.84 | 82.3 / 17.22 | 80.1 / 15.91 | 82.7 / 16.81 |
| buffer | ss_hot | 78.0 / 12.04 | 82.0 / 12.74 | 82.0 / 10.73 | 81.9 / 12.43 |
| buffer | ff_cold | 78.8 / 20.75 | 82.8 / 21.42 | 79.8 / 19.77 | 82.6 / 20.88 |
| buffer | ff_hot | 78.1 / 14.96 | 81.9 / 15.92 | 79.4 / 13.93 | 82.0 / 15.32 |

- At (10, 10) uA, outside the sweep, the Qx loops cross 0 dB at 21.5 MHz to 36.4 MHz (n1) and 43.6 MHz to 122 MHz (n3) over the five corners, with at least 72.0 degrees (`scripts/loop_margin.py --points 10,10 --loops n1,n3`, 2026-12-22). The plan asks more than 20 MHz of each.
- Design review row 19 expected the low points at (2, 2) uA for n3 and at (2, 20) uA for n1. Both loops do cross 0 dB lowest at (2, 2) uA. Their margins, however, are least at (2, 20) uA for n3 (at (20, 20) uA at ss_cold) and at (20, 20) uA for n1, at every corner. n3 is lowest at the hot corners (75.0 and 62.8 degrees).
- n2 at Iy = 20 uA crosses at 207 MHz to 505 MHz, and n3 at Ix = 20 uA at 68 MHz to 217 MHz. The schematic has no wiring capacitance, so these loops are the first to be measured again on the extracted rows.
- At Iy = 20 uA at tt, ss_cold and ff_cold, the n2 loop gain starts at -180 degrees and its phase rises towards -90 degrees. IY then has a small negative conductance, which puts a right-half-plane pole near 50 Hz into the loop gain. In a one-off run with self-heating off on Qy alone, the gain started at 0 degrees again, so the cause is Qy's self-heating at 10 uA a unit. Over 1 Hz to 10 GHz, arg(1 + T) of these runs turns by +180 degrees, so the Nyquist plot circles -1 once counter-clockwise, which is what a stable closed loop with one such pole needs, and the transfer and step benches settle at these points. The script reads the margin from the -180 degree start (about 90 degrees). A reversed probe or a latch would fall from there instead, and give a negative margin. These lines carry low_frequency_phase_deg=-179 in the script's output.

One margin is compared with a hand model of the broken loop, in scripts/test_loop_margin.py (make test). It is the n1 loop at tt and (2, 20) uA. The hand model is a chain of first-order stages:

- the LS1 follower into the SN1 gate, 37.8 uS against 141 fF with SN1's drain overlap taken with its gain, a pole at 42.6 MHz
- the SN1 sink into N1, where Qx1 (76.3 uS) and Qz (7.6 uS) load 68 fF and SN1's 17.4 fF overlap, a pole at 157 MHz
- Qx1 into the CX1 cascode source, 57.2 uS against 22.4 fF, a pole at 407 MHz
- the IX node, RCX1 (5.28 kohm) in series with CCX1 (603 fF), a zero at 50.0 MHz, beside 18.9 fF and the mirror's 7.8 nS

The model takes the n2, n3 and buffer loops as closed, so N2 and VREFA are ac ground. The MOS conductances and capacitances and the HBT currents and junction capacitances come from an ngspice operating point of the same run. The HBT transconductance is Ic / (NF UT) by hand, and RCX1 and CCX1 come from their geometry. The model gives 10.50 MHz and 82.6 degrees, and the script 10.54 MHz and 80.5 degrees. The test holds them within 20 % in frequency and 6 degrees, which a factor of 2 or a swapped sign would leave. In a one-off ac run N2, N3 and VREFA moved by about 12 % of N1 near 9 MHz, which is the likely cause of the 2 degree gap.

The comparison of a margin with the extracted step response at the same point needs the layout and is not done yet.

## Hand analysis of the transfer error

`panloop analyse` predicts the loop's transfer error from the kit's npn13G2 card (crates/panloop/src/analysis.rs). Each junction is solved per unit with the card's transport current over qb (forward and reverse Early, high injection), its base current from IBEI and IBEN, emitter resistance, base resistance with RBI divided by qb, and self-heating through the unit's own thermal resistance. Iz is then found so that the loop closes, with VREFA - VREFB set by the reference nodes and by any offset between them that the circuit sets (`--offset`, It Rt of the trim). Rt is the kit's rppd card at the corner, and the buffer's output resistance is taken as 150 ohm, the plan's limit. The module has no MOS model, so each junction's collector-base voltage is an input. A term is the error with that one effect on, less the error with none. The total has every effect on and differs from the sum of the terms by their interaction.

The temperature mapping follows ngspice's VBIC rather than the VBIC text in two places, because the prediction is held against ngspice:

- The card is mapped to the ambient temperature first, and the self-heating rise is mapped from there, so the ambient NF sets the exponent of IS over the rise.
- ngspice reads the card's xrb as XRBX alone and leaves RBI at its 27 C value. With copies of the card in which xrb was renamed xrbx and then xrbi, ngspice gave -8.801 % and -8.813 % at the point below at ss_hot, against -8.801 % with the card as it is.

Both were found with one-off runs on 2026-12-23, not committed, of the forced loop described below with one unit a junction at Ix = 5 uA, Iy = 100 uA and every VCB at 0.2 V. Mapped straight from 27 C, the prediction there was 0.22 points below ngspice at ss_cold and 0.10 points above it at ff_hot. With both, and with RBI divided by qb as VBIC does, it lies within 0.004 points of ngspice at tt, ss_cold, ss_hot and ff_hot.

`python3 scripts/hand_analysis.py` (run by `make test`) holds the prediction against ngspice. On the cell it walks from (10, 10) uA to each point, reads the collector-base voltages there, and compares the predicted total with the loop error of the same run, taken from the junctions' own collector currents as Iz Iy / (Ix1 Ix2) - 1. A prediction holds within 0.05 percentage points, or 1 % of the simulated error where that is larger. The figures below are from `python3 scripts/hand_analysis.py --terms` on 2026-12-23. Every case is within the tolerance.

| term, % | tt (10, 10) | tt (20, 2) | tt (2, 20) | ss_hot (10, 10) | ss_hot (20, 2) | ss_hot (2, 20) |
|---|---|---|---|---|---|---|
| emitter resistance | -0.240 | -0.582 | -1.008 | -0.202 | -0.486 | -0.847 |
| high injection (IKF) | -0.098 | -0.240 | -0.413 | -0.098 | -0.238 | -0.413 |
| self-heating | +0.096 | +0.180 | +0.348 | +0.063 | +0.109 | +0.208 |
| Qx2 base current in Rt | +0.120 | +0.231 | +0.026 | +0.282 | +0.549 | +0.060 |
| forward Early | +0.033 | +0.017 | +0.003 | +0.040 | +0.022 | +0.001 |
| reverse Early | -0.005 | -0.007 | -0.037 | -0.006 | -0.009 | -0.044 |
| base resistance | -0.001 | -0.002 | -0.004 | -0.003 | -0.006 | -0.012 |
| Qz base current in the VREFA buffer | 0 | 0 | 0 | 0 | 0 | 0 |
| predicted total | -0.071 | -0.348 | -1.025 | +0.110 | +0.018 | -0.989 |
| ngspice, junction currents | -0.071 | -0.348 | -1.022 | +0.110 | +0.017 | -0.982 |
| ngspice, pin currents | -0.071 | -0.348 | -1.007 | +0.117 | +0.021 | -0.242 |
| beta of Qx2 | 696 | 719 | 639 | 249 | 254 | 236 |

- At (2, 20) uA Qy carries 10 uA a unit, and its emitter resistance and high injection set the error. Self-heating of Qy takes back about a third.
- Qx2's base current through Rt is the largest term at ss_hot and (20, 2) uA, where beta falls to 254. It is +0.55 %, below the plan's 0.75 %, because Rt is 2.75 kohm there.
- The buffer's drop is common to both bases, so it leaves the loop alone. It only shifts VREFA (0.13 mV at ss_hot and (20, 2) uA).
- The prediction lies within 0.007 points of ngspice at every point of the cell.
- VBIC weighs the high-injection charge against the square of the reverse Early factor q1, which is about 1.14 here. With both on, the high-injection term is therefore about 13 % smaller than alone, and this interaction is most of the difference between the sum of the terms and the total.
- At ss_hot and (2, 20) uA the pin error is 0.74 points above the loop error. A one-off operating point of the same circuit on 2026-12-22 gave 199.0 nA in Qz's 18 collectors against 200.6 nA at the IZ pin. The Qz units' own substrate current was about 0.04 nA, which points at the junctions of the CZ cascode at 125 C. This was not traced further. The hand analysis has no MOS model and does not predict it.

### Comparison points for the small terms

Several terms of the cell are too small at its own points for the comparison to catch a wrong factor. Forced loops under tests/cases/hand_analysis/ make each of them large at one point. In forced_loop.inc an ideal source moves one loop node until each collector sits at its own collector-base voltage, so each collector current equals its input, and VREFA sits at a set offset above VREFB. early_loop.inc holds the cell's junctions at 18, 6, 2 and 6 units, and base_resistance_loop.inc holds one unit a junction. The script refuses a forced point at which a junction's VCE leaves the cell's window of 0.4 V to 1.2 V.

| case | what it brings out | simulated, % | predicted, % | term, % |
|---|---|---|---|---|
| unbuffered loop, tt, (20, 2) uA, 12 kohm behind VREFA | Qz base current in the reference | -10.578 | -10.591 | reference_a -9.151 |
| unbuffered loop, ss_hot, (20, 2) uA | the same at low beta | -19.089 | -19.090 | reference_a -17.384 |
| early loop, tt, (10, 10) uA, VCB +0.4 V on Qz and Qy, -0.2 V on Qx1 and Qx2 | forward Early | +0.468 | +0.462 | forward_early +0.628 |
| early loop, tt, (10, 10) uA, VCB 0.2 V, VREFA 30 mV above VREFB | reverse Early | -0.920 | -0.920 | reverse_early -0.586 |
| base-resistance loop, ss_hot, Ix = 5 uA, Iy = 200 uA, VCB +0.45 V on Qz and Qy, -0.1 V on Qx1 and Qx2 | base resistance | -15.865 | -15.867 | base_resistance -0.212 |

- With VREFA equal to VREFB the Vbe sums of the two sides are equal, so the linear part of the reverse Early charge cancels around the loop and only its curvature is left (-0.04 % at most on the cell). An offset between the references leaves C(Vbe) times the offset over VER. The trim sets such an offset, and at its planned range of +/-0.30 in ln Iz (+/-7.8 mV at 27 C) the term is -0.16 % and +0.15 % at (10, 10) uA (`panloop analyse blocks/squaring_reciprocal.toml --corner tt --ix 10u --iy 10u --vcb 0.2,0.2,0.2,0.2 --offset 7.8m`, and -7.8m).
- Base resistance adds RB Ib to each Vbe, which is about 1.5 % of the emitter-resistance drop at beta 250, so it grows only with the total error. At 200 uA a unit and ss_hot it is -0.21 %, against a tolerance of 0.16 points there.

For each term, the script prints whether there is a case where the term doubled and the term with its sign swapped both fall outside the tolerance, and it fails when a term has none. On 2026-12-23 every term had one. The narrowest is base resistance, caught 0.055 points past the tolerance in the base-resistance loop. Forward Early is caught 0.572 points past it in the early loop with split collector voltages, and reverse Early 0.535 points past it with the 30 mV offset.

The offset of the exponential, the -1 of Ic = IS (exp(Vbe / NF UT) - 1), is folded into the total and has no term of its own. Over the rated range (Ix and Iy from 2 to 20 uA, five corners) it is at most -0.0047 %, at ff_hot and (2, 20) uA, where Qz carries 11 nA a unit (`cargo test --release saturation_current_share -- --nocapture`, 2026-12-23, which also holds it against IS (2 / Jx - 1 / Jz - 1 / Jy) by hand within 10 %). That is a tenth of the tolerance. It would pass the tolerance only near 1 nA a unit at 125 C, where leakage that the analysis does not model takes over. A one-off run of the early loop at ff_hot with Ix = 0.1 uA and Iy = 20 uA on 2026-12-23 gave +0.38 % from ngspice against -2.63 % predicted, of which -1.99 % was the offset of the exponential.

## Corner crossings

One run of every bench at the crossings, on 2026-12-22: `signoff sim signoff/squaring_reciprocal_crossings.toml BENCH --schematic`. The file holds the crossing corners and the same benches, and CI does not run it.

| corner | process | res, cap | hbt | VDD | temp | transfer error | VCE max | bandwidth | quiescent | start-up | overshoot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | wcs | wcs | 3.6 V | -40 C | 1.68 % | 0.984 V | 26.4 MHz | 46.42 uA | 1.00 us | 12.9 % |
| ff_hot_3v0 | ff | bcs | bcs | 3.0 V | 125 C | 0.43 % | 0.784 V | 27.0 MHz | 45.13 uA | 1.00 us | 8.2 % |
| ss_cold_passives_fast | ss | bcs | wcs | 3.0 V | -40 C | 1.70 % | 0.975 V | 35.3 MHz | 46.08 uA | 1.00 us | 13.4 % |
| ss_hot_passives_fast | ss | bcs | wcs | 3.0 V | 125 C | 0.69 % | 0.791 V | 26.9 MHz | 45.14 uA | 1.00 us | 9.7 % |
| ff_cold_passives_slow | ff | wcs | bcs | 3.6 V | -40 C | 0.86 % | 0.985 V | 26.6 MHz | 46.56 uA | 1.00 us | 12.8 % |
| ff_hot_passives_slow | ff | wcs | bcs | 3.6 V | 125 C | 0.42 % | 0.788 V | 20.6 MHz | 45.40 uA | 1.00 us | 7.5 % |

The cell meets every row it has a bench for at every crossing, against the 5 % row of the extreme corners for the transfer error. No crossing becomes a row of the specification. The run is repeated on the extracted cell once the layout exists.
