# Squaring-reciprocal cell

The cell computes Iz = Ix^2 / Iy from the translinear loop Iz Iy = Ix Ix, with a 6-bit gain trim that removes the loop's mismatch. It exists as a transistor-level schematic written by `panloop block` from blocks/squaring_reciprocal.toml, whose junctions are the drawn array loop_core. The rest of the cell has no layout yet. Every figure below is from the schematic, with loop_core's own netlist or its extraction where a section says so.

## Circuit

The loop is the alternating chain Qz, Qx1, Qy, Qx2 of npn13G2 units (18, 6, 2 and 6 units, one instance a unit). Every npn13G2 of the cell, the trim's core and REF included, is an instance in loop_core, which the cell's netlist instantiates once as XARRAY. Qz and Qx1 share the emitter node N1, Qy and Qx2 share N3, Qx1 and Qy share the base node N2, and the chain ends on the reference nodes VREFA (Qz) and VREFB (Qx2).

- Qx1 and Qx2 have their collectors held by sg13_hv_nmos cascodes, and Ix enters at each cascode's drain, which is the pin (IX, IXB). Qy has no cascode, and its collector is the IY pin itself (see IY below).
- IX drives the N1 sink (SN1, 60/1 um) through the level shift LS1, and IXB drives the N3 sink (SN3, 20/1 um) through LS3. Both level shifts are 2/2 um followers at 5 uA.
- IY drives the pmos level shift LSY (8/1 um, 2 fingers), whose source G2 is the gate of the nmos follower FN2 that drives N2. LSY carries 5 uA from BLSY and has its body on G2. The shift up by LSY's Vsg roughly cancels FN2's Vgs, so the IY pin sits 0.15 V to 0.24 V above N2 at every corner, where it sat one nmos Vgs above (IY input, below).
- Qz takes what is left of the N1 sink current, and its cascode CZ (40/0.5 um) delivers Iz at the IZ pin.
- The reference stack carries 5 uA through the rhigh resistor RE (eight segments of 0.5/3.165 um, 84.5 kohm at tt, the value of one 26 um body), the diode-connected npn13G2 unit QREF and the diode-connected nmos R1. VREFA follows BREF = EREF + Vbe, and the cascode gate VCAS sits one Vgs higher, so the emitter nodes and the collectors follow Vbe over temperature. VCE of each loop junction is then about its Vbe plus the Vgs difference between R1 and its cascode.
- VREFA is driven by a super source follower (FF, PFB, FO, FS). FF copies R1 at the same current, so VREFA lands on BREF. FS sinks 20 uA, so that FO still carries 7.3 uA when the trim pushes its whole low range back into VREFA (code 0 at ff_hot). VREFB hangs from VREFA through the rppd resistor RT (0.5/3.4 um, 1.87 kohm at tt), which carries the trim current and Qx2's base current.
- Compensation uses cap_cmim capacitors with a series rppd resistor: 0.6 pF on IX (5.2 kohm, three segments of 0.5/3.15 um), 0.73 pF on IXB and 0.6 pF on IY (10.3 kohm each, six segments of 0.5/3.1 um), and 0.38 pF from XF to VDD in the buffer. The segments are those of the resistor row (doc/floorplan.md), and their lengths keep the values of the single bodies they replace, heads included. CFY (4 x 4 um, about 25 fF) bypasses the level shift LSY from IY to G2 (Loop margins). The IXB and buffer capacitors were raised from 0.6 pF and 0.29 pF for the margins with the extracted array (Loop margins). The series resistors put a zero near the second pole of each loop at its highest current.
- Bias comes from IBIAS (10 uA) through the nmos diode B0. Its mirrors sink the level-shift, follower and buffer currents, and the pmos diode P0 feeds the stack and the buffer.

The cell holds 40 npn13G2 units, 57 sg13_hv MOS devices, 10 resistors (29 segments) and 5 capacitors, with no ideal element. The capacitors take 1556 um2 of MIM, above the plan's 1000 um2 for compensation. The area row is judged once the cell is laid out.

### Gain trim

The trim sets VREFA - VREFB = It Rt, so Iz = (Ix^2 / Iy) exp(It Rt / UT). It is the difference of a binary DAC sink at VREFB and a fixed source of 32 LSB into VREFB, so It = (code - 32) LSB and the mid code is nominal. Both currents are copies of a delta-Vbe PTAT source in the cell, whose resistor is made of the same rppd segment as Rt. The step in ln Iz is then a ratio of drawn parts:

    step = LSB Rt / UT = ln 6 / (32 k) = 0.0112 per code, k = 5 core segments

A higher code draws more current from VREFB, lowers it and raises Iz. Code 0 gives -0.36 and code 63 +0.34 in ln Iz.

- The core is 1:6. TA is one unit, diode-connected, with its emitter on VSS. TB is six units with the five rppd segments (TC1 to TC5, 9.4 kohm) in its emitter, so the core carries UT ln 6 / 5 Rt, 5.1 uA at tt and 7.5 uA at ff_hot. TA and TB go into the loop array's PTAT row with REF.
- TPA and TPB mirror TB's current into TA. TNA, a diode-connected nmos between TPA and TA, sets the gate of TNB, the cascode on TB's collector, so both collectors sit about one Vbe above VSS (VCE 0.68 V and 0.71 V at tt) and both HBTs see the same collector-base voltage.
- The start-up device TST (2/1 um) runs from TPB's gate to TA's base with its gate on IBIAS. With the core off it pulls the mirror on. Once the core conducts, its gate-source voltage is the Vgs of B0 less a Vbe, 0.2 V to 0.3 V, and it is off.
- TPF and TPN copy the core current. TPF feeds VREFB through the cascode TCF. TPN feeds the DAC's reference stack through TCN. Both cascodes have their gate on VREFA, so TPF and TPN see the same drain voltage and the fixed source matches the DAC's reference.
- The DAC reference is a diode TNR under the cascode diode TNK. The bits mirror TNR, share one output cascode TCD (gate on TNK's drain) into VREFB, and each is switched in its source by an nmos on its TRIM pin. At the mid code the MSB carries TNR's current at TNR's drain voltage, so the balance does not follow VREFB.
- Every DAC gate is a 2/1 um finger: TNR and the MSB take 8 in parallel, the lower bits 4, 2 and 1, and the two lowest stack 2 and 4 in series. A first draft with width-scaled bits down to 0.5 um was not monotonic in a one-off run at tt on 2026-12-23 (the 0.5 um LSB gave 1.4 LSB, and code 32 sat below code 31). The switches keep the MSB's W/L per LSB, so each drops the same few millivolts, and the reference diode has an always-on switch TWR of the MSB's size.
- TRIMOFF steers both trim currents off Rt. TCF and TCD drain into their own nodes (TFD, TDD), and from there a pair of switches each leads to VREFB (trim on) or to VREFA (trim off). The fixed source's switches are pmos (TSFL, TSFH, 4/0.5 um) and the DAC's are nmos (TSDL, TSDH, 4/0.5 um), driven by TRIMOFF and by its inverse TON from the inverter TIP, TIN. With the trim off Rt carries only Qx2's base current, so It = 0, and the code no longer matters. FO delivers the same current either way, because the trim currents left VREFA through Rt before and now leave it directly. The sensor uses the cell in this state (Trim characterisation).

The trim is described in the block by a `[trim]` table (bits, step, core units, Rt's size and the nets it joins). `panloop block` expands it through `panloop::trim::generate`, the function that the compiler's trim step is to call. With bits = 5 the same function gives a 16-LSB mid code and k = 10 for the same step. We use 6 bits, because the trim's MOS devices fit the plan's area at 6 bits (below).

| device | role | size (W/L um, fingers) | gate area | drawn area, estimate |
|---|---|---|---|---|
| TNA | core, level shift on TA's side | 2/0.5 | 1.0 um2 | 6.7 um2 |
| TNB | core, cascode on TB's collector | 2/0.5 | 1.0 um2 | 6.7 um2 |
| TPA, TPB | core mirror, pmos | 4/1 each | 8.0 um2 | 27.8 um2 |
| TST | start-up | 2/1 | 2.0 um2 | 10.2 um2 |
| TPF, TPN | copies, pmos | 4/1 each | 8.0 um2 | 27.8 um2 |
| TCF, TCN | copy cascodes, pmos | 4/0.5 each | 4.0 um2 | 18.4 um2 |
| TNK | DAC cascode diode | 4/0.5 | 2.0 um2 | 9.2 um2 |
| TNR | DAC reference diode | 2/1, 8 | 16.0 um2 | 81.6 um2 |
| TCD | DAC output cascode | 4/0.5 | 2.0 um2 | 9.2 um2 |
| TD5 to TD2 | bits 5 to 2 | 2/1, 8, 4, 2 and 1 | 30.0 um2 | 153.0 um2 |
| TD1A, TD1B | bit 1, 2 in series | 2/1 each | 4.0 um2 | 20.4 um2 |
| TD0A to TD0D | bit 0, 4 in series | 2/1 each | 8.0 um2 | 40.8 um2 |
| TWR, TW5 | switches | 4/0.45 each | 3.6 um2 | 18.4 um2 |
| TW4 to TW0 | switches | 2/0.45, 1/0.45, 0.5/0.45, 0.3/0.54, 0.3/1.08 | 2.1 um2 | 37.0 um2 |
| FS, second finger | the buffer's larger pull-down | 4/2 | 8.0 um2 | 23.3 um2 |
| TSFL, TSFH, TSDL, TSDH | trim-off steering switches | 4/0.5 each | 8.0 um2 | 36.8 um2 |
| TIP, TIN | TRIMOFF inverter | 4/0.5 and 2/0.5 | 3.0 um2 | 15.9 um2 |
| total MOS | | | 110.7 um2 | 543.2 um2 |
| TC1 to TC5 | core resistor, rppd | 0.5/3.4 each | | about 32 um2 with two end dummies |

The drawn areas take the plan's figure a finger for the landed mirror-pair generator at the nearest size (6.7 um2 at 2/0.5 um, 10.2 um2 at 2/1 um, 9.2 um2 at 4/0.5 um, 13.9 um2 at 4/1 um, 23.3 um2 at 4/2 um). A switch narrower than 2 um takes the 2 um figure, so those lines are upper bounds. The resistor line assumes a segment pitch of about 1 um and 4.6 um of length with its heads. The trim's own MOS devices and resistor outside the array come to about 575 um2 with the trim-off switches, 75 um2 over the 500 um2 the plan gives them and inside the 250 um2 it keeps in hand.

### IY input

With IY on FN2's gate the pin sat one nmos Vgs above N2, up to 2.666 V at ss_cold and 3.0 V. That left 0.33 V for the user's source, where a plain pmos copy moves 1.2 % across its range and a cascoded copy does not fit. The plan asks for at least 0.8 V below VDD at ss_cold, as IX has. We tried these in one-off dc walks of the transfer grid on 2026-12-23 (not committed), at the five corners:

| variant | IY highest, ss_cold | result |
|---|---|---|
| FN2 on IY, Qy cascoded (before) | 2.666 V | 0.33 V of room |
| pmos level shift IY to G2, body on VDD, cascode kept | 1.64 V | the cascode is in triode (its least Vds 1 mV to 4 mV), and at ff_hot IY fell 0.4 V under N2, because the shift grows with VDD through the body effect |
| the same with LSY's body on G2, 4/1 um or 8/1 um | 1.65 V to 1.68 V | the cascode is in triode at every corner (its least Vds 4 mV to 10 mV) |
| nmos follower from IY, an rhigh drop and a pmos follower driving N2 | 2.00 V to 2.28 V | fits at cold, but at ff_hot the pmos needs 0.80 V of Vsg with N2 at 0.80 V, its gate falls to 6 mV and the error reaches -3.7 % to -4.0 % |
| pmos level shift with its body on G2, no cascode on Qy (chosen) | 1.731 V | Qy's VCB 0.15 V to 0.24 V at every corner, every row held |

An sg13_hv pmos Vsg is about as large as the nmos Vgs it lifts, so with LSY at 4/1 um or 8/1 um IY lands only 0.1 V to 0.25 V above N2. A cascode needs its source at N2 or above and its own Vds on top, which does not fit, so Qy's collector is the pin. Its VCE is then its Vbe plus about 0.2 V, 1.043 V at ss_cold and the largest of the cell over the transfer grid (row vce_max, 1.2 V). During power-up with the inputs present, nothing holds the pin before the IY loop regulates, so Qy's VCE rises above 1.2 V at every corner, and this fails the rule. A narrower LSY (4/2 um) gave VCB -0.14 V at ff_hot and was not taken.

LSY's body is its own NWell on G2, so LSY sits in a row of its own, sr_level_shift, apart from the NWell that the other pmos devices share. That NWell (47.0 um2 as drawn) loads G2 with about 15 fF to the substrate, estimated with the kit's deep-NWell diode model, because the pmos model has no well diode. No netlist carries it. A first estimate of 11 fF for a smaller well put the n2 loop's margin at ss_cold and (20, 20) uA at 54 degrees on the extracted array, so CFY (cap_cmim, now 4 x 4 um, about 25 fF) bypasses LSY from IY to G2 (Loop margins).

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | |
| VSS | supply | 0 V | substrate |
| IX | current in | 2 uA to 20 uA | fed with IXB from the recommended input circuit (Input source) |
| IXB | current in | equal to IX | |
| IY | current in | 2 uA to 20 uA | Qy's collector; fed from its own mirror of the recommended circuit |
| IZ | current out | 0.2 uA to 200 uA | Hold the pin at VDD/2, where every figure is taken. Lower voltages are not characterised, and with the pin held low the output fails (CZ reverses at small Iz) |
| IBIAS | current in | 10 uA | |
| TRIM[5:0] | logic in | VSS or VDD | gain trim code, TRIM5 the MSB; code 32 is nominal |
| TRIMOFF | logic in | VSS or VDD | at VDD both trim currents go to VREFA, so It = 0 and the code has no effect; at VSS the trim is on |

The input pins' voltages over the transfer grid, from the transfer bench of the whole `signoff run` of 2026-12-23 (ix_pin_max, ixb_pin_max, iy_pin_max and the least VDD minus pin voltage, ix_room_v and the others, which transfer.sp prints). The plan asks every current input to leave at least 0.8 V below VDD at ss_cold, so that a cascoded source fits.

| corner | VDD | IX highest | IX room | IXB highest | IXB room | IY highest | IY room |
|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 2.031 V | 1.269 V | 1.937 V | 1.363 V | 1.447 V | 1.853 V |
| ss_cold | 3.0 V | 2.189 V | 0.811 V | 2.104 V | 0.896 V | 1.731 V | 1.269 V |
| ss_hot | 3.0 V | 2.096 V | 0.904 V | 1.974 V | 1.026 V | 1.377 V | 1.623 V |
| ff_cold | 3.6 V | 1.942 V | 1.658 V | 1.861 V | 1.739 V | 1.435 V | 2.165 V |
| ff_hot | 3.6 V | 1.857 V | 1.743 V | 1.731 V | 1.869 V | 1.155 V | 2.445 V |

IX is lowest at ff_hot (1.333 V). IX leaves the least room, 0.811 V at ss_cold, 11 mV above the plan's 0.8 V. Before the level shift IY sat at up to 2.666 V at ss_cold, 0.33 V below VDD.

## Quiescent current

Branch currents at Ix = Iy = 10 uA, from one-off operating points of the supply bench's circuit on 2026-12-23 with the IY level shift and TRIMOFF (drain currents read with `@n...[ids]`, not committed). Each column adds up to within 0.05 uA of the figure that supply.sp prints at that corner and code.

| branch | tt, code 32 | ff_hot, code 63 | ff_hot, code 63, trim off |
|---|---|---|---|
| IBIAS into B0 | 10.00 uA | 10.00 uA | 10.00 uA |
| P0, pmos bias diode | 5.25 uA | 5.21 uA | 5.21 uA |
| PST, reference stack | 5.25 uA | 5.23 uA | 5.23 uA |
| PFB and FF, buffer input | 5.25 uA | 5.21 uA | 5.21 uA |
| FO, buffer output | 14.94 uA | 21.99 uA | 21.98 uA |
| LS1, N1 level shift | 4.99 uA | 4.89 uA | 4.89 uA |
| LS3, N3 level shift | 5.01 uA | 4.92 uA | 4.92 uA |
| BLSY, IY level shift | 5.25 uA | 5.23 uA | 5.23 uA |
| FN2, N2 follower | 5.13 uA | 5.00 uA | 5.01 uA |
| TPA and TPB, PTAT core | 10.24 uA | 15.11 uA | 15.11 uA |
| TPF, fixed trim source | 5.10 uA | 7.56 uA | 7.56 uA |
| TPN, DAC reference | 5.10 uA | 7.56 uA | 7.56 uA |
| TIP, TRIMOFF inverter | 0.00 uA | 0.00 uA | 0.00 uA |
| total (row quiescent_current) | 81.53 uA | 97.95 uA | 97.95 uA |

The signal currents enter at IX, IXB and IY and leave through IZ and VSS, so they draw nothing from VDD. FO carries the 20 uA of FS less FF's 5 uA, plus the DAC's sink less the fixed source, which flows from VREFA through Rt with the trim on and into VREFA directly with the trim off. At code 63 that is 31 LSB more, and the core current, and with it the LSB, is 1.47 times its tt value at ff_hot. The largest figure of the supply bench is therefore at code 63 at every corner (Results). The level shift LSY added BLSY's 5.2 uA, and the trim-off state changes the total by less than 0.02 uA.

## Headroom

At ss_cold (ss, -40 C, 3.0 V) the emitter nodes sit highest, because EREF rises with the rhigh resistor's value at the slow corner and its temperature coefficient. The node voltages at the two ends of the grid come from a one-off dc walk of the transfer bench's circuit on 2026-12-23 with the IY level shift, which is not committed. Its IX and IY agree with the pin voltages that transfer.sp prints at ss_cold (IX at most 2.189 V, IY at most 1.731 V).

| node | (20, 2) uA | (2, 20) uA |
|---|---|---|
| N1 (SN1 drain, 220 uA and 2.2 uA) | 0.615 V | 0.756 V |
| G1 (SN1 gate) | 0.960 V | 0.670 V |
| N3 | 0.640 V | 0.687 V |
| N2 | 1.403 V | 1.497 V |
| G2 (FN2 gate, BLSY drain) | 2.553 V | 2.666 V |
| VREFA | 1.427 V | 1.428 V |
| VCAS | 2.647 V | 2.647 V |
| IX | 2.189 V | 1.830 V |
| IY | 1.617 V | 1.731 V |

BLSY has 0.33 V across it at (2, 20) uA, as PST has 0.35 V under VCAS. In a one-off operating point at that point (2026-12-23) BLSY carried 5.23 uA and PST 5.24 uA against 5.30 uA in their diode P0, so both still copy it within 1.3 %. G2 is where the nmos follower's Vgs now sits, so the pin no longer carries it.

The N1 sink carries 220 uA at (20, 2) uA with 0.62 V across it and 0.96 V on its gate, so it stays in saturation at ss_cold. At ff_hot N1 falls to 0.25 V at (20, 2) uA with 0.82 V on the gate, so the sink runs in triode there. The loop still holds the transfer error to -0.21 % at that point.

## Results

Runs: the whole `signoff run signoff/squaring_reciprocal.toml` of 2026-12-23 with the resistors drawn as segments of the resistor row and CFY at 4 x 4 um, which ended SIGNOFF OPEN. signoff simulates the cell with loop_core's schematic here. IX, IXB and IY are fed from the recommended input circuit (Input source). The transfer error is taken against the measured pin currents, Iz Iy / (Ix Ixb) - 1, at the mid code with the trim on. The error at (20, 2) uA and the VCE of TA and TB are read from the transfer bench's transfer.dat of the same run.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transfer error, worst of 16 points | 2 % (tt), 5 % | 0.87 % | 1.61 % | 0.55 % | 0.80 % | 0.34 % |
| worst point (Ix, Iy) | | (2, 20) | (2, 20) | (5, 20) | (2, 20) | (20, 2) |
| error at (20, 2) uA, Iz = 200 uA | | -0.48 % | -0.83 % | -0.20 % | -0.55 % | -0.34 % |
| VCE max over the transfer grid, every npn13G2 (Qy at each corner) | 1.2 V | 0.931 V | 1.043 V | 0.855 V | 0.974 V | 0.786 V |
| VCE min | | 0.677 V | 0.746 V | 0.545 V | 0.768 V | 0.548 V |
| VCE of TA and TB, trim core | | 0.709 V, 0.677 V | 0.789 V, 0.759 V | 0.598 V, 0.545 V | 0.782 V, 0.768 V | 0.586 V, 0.548 V |
| bandwidth, Ix to Iz at 10 uA | 10 MHz | 26.1 MHz | 27.8 MHz | 19.3 MHz | 33.4 MHz | 25.5 MHz |
| low-frequency gain | 2 | 2.001 | 2.001 | 2.004 | 2.001 | 2.000 |
| quiescent current, code 0 | | 76.43 uA | 72.33 uA | 78.87 uA | 75.12 uA | 83.22 uA |
| quiescent current, code 32 | | 81.53 uA | 75.90 uA | 85.05 uA | 79.48 uA | 90.78 uA |
| quiescent current, code 63 (row) | 120 uA | 86.38 uA | 79.29 uA | 90.92 uA | 83.62 uA | 97.96 uA |
| quiescent current, code 63, trim off | | 86.37 uA | 79.28 uA | 90.90 uA | 83.61 uA | 97.95 uA |
| start-up, mid code | | 0.89 us | 5.06 us | 0.96 us | 1.10 us | 0.64 us |
| start-up, lowest code | | 0.92 us | 5.05 us | 0.93 us | 1.09 us | 0.76 us |
| start-up, trim off | | 1.00 us | 5.06 us | 1.00 us | 1.10 us | 1.00 us |
| start-up (row, the largest) | 20 us | 1.00 us | 5.06 us | 1.00 us | 1.10 us | 1.00 us |
| ln Iz(code 0) - ln Iz(code 32), start-up bench | at least 0.179 from zero | -0.359 | -0.355 | -0.356 | -0.362 | -0.362 |
| step overshoot, worst of 8 steps | 20 % | 8.6 % | 6.5 % | 7.0 % | 10.4 % | 5.4 % |

Against the run before the resistors were split and CFY grew (one body each, CFY 3 x 3 um, same day), the figures moved only in the last digit: VCE max 1.044 V to 1.043 V, start-up 5.07 us to 5.06 us, overshoot 10.45 % to 10.44 %, ss_cold overshoot 6.3 % to 6.5 % and quiescent current 97.95 uA to 97.96 uA. The mismatch rows moved more, because the resistor segments and the larger CFY draw their own mismatch and move every later draw: sigma from 0.46 % to 0.41 % and the worst trimmed extreme from 2.94 % to 3.01 %. The first split into whole 3.4 um segments, which raised RE by 2.65 % and the series resistors by 7 % to 9 %, gave 0.87 %, 1.61 %, 1.047 V, 0.41 %, 19.0 MHz, 97.96 uA, 5.10 us, 10.1 % and 3.00 % for the nine rows in its whole run of the same day (doc/floorplan.md, Resistor row).

Against the run before the IY change (16/4 um mirror on IX and IXB only, ideal IY source, same day) the changed figures are these:

| figure | before | now | reason |
|---|---|---|---|
| transfer error, tt and ss_cold | 1.05 %, 1.81 % | 0.87 %, 1.61 % | not traced; the error at (2, 20) uA is Qy's, whose VCE rose by about 0.1 V |
| VCE max | 0.992 V (ss_cold) | 1.044 V (ss_cold, Qy) | Qy's collector now sits 0.15 V to 0.24 V above its base, against about 0.06 V behind the cascode |
| bandwidth, least | 19.7 MHz (ss_hot) | 19.3 MHz (ss_hot) | the level shift's pole at G2 |
| quiescent current, largest | 92.7 uA (ff_hot) | 97.95 uA (ff_hot) | BLSY's 5.2 uA |
| mismatch sigma, 40 samples | 0.43 % | 0.46 % | the IY mirror is now drawn too, and the new devices move every later draw |
| trimmed extremes, 40 samples | 2.78 % | 2.94 % | as above |

The start-up times, the overshoot and the lowest code's shift held to the second digit. With the trim off the cell starts within 1.10 us at every corner except ss_cold, where all three runs take about 5.06 us. The trim-off quiescent current is the code-63 figure less 0.01 uA to 0.02 uA, as the steered currents still come from FO.

Every row except area and the VCE rule is met at every corner on the schematic, the mismatch rows included (next section). Qy fails the VCE rule during power-up (IY input). The transfer vce figures come from one `let vce_NAME` line per junction that benches/squaring_reciprocal/transfer_deck.py writes into transfer.sp from the committed netlist, so a junction added to the description is listed the next time the deck is written, and `make test` fails while it is not. Against the cell without the trim (2026-12-22), the error at (20, 2) uA moved by -0.1 points, because the smaller Rt (1.87 kohm against 2.75 kohm) lowers the positive term of Qx2's base current. The start-up at ss_cold moved from 1.02 us to 5.05 us, which is the time the trim core takes to start there. The larger IXB and buffer capacitors lowered the bandwidth by 0.7 to 0.9 MHz and the worst overshoot from 12.8 % to 12.6 %, against the run before them on the same day. The half-step rule of the lowest code is 0.179 in ln Iz, half of ln 6 / 5, which benches/squaring_reciprocal/measure.py reads from the netlist's core (6 units, 5 segments).

The largest overshoot comes from the steps between 20 and 18 uA with Iy = 2 uA, where Iz moves between 200 uA and 162 uA and the N1 loop is fastest. The steps at Ix = 2 uA are monotonic within 0.4 %.

The comparison with the probe of the plan below was written for the cell without the trim (runs of 2026-12-22), where the transfer error was 1.01 % at tt and 1.77 % at ss_cold and the worst overshoot 13.1 %.

Against the probe of the plan (-1.08 % at tt, -1.72 % at ss_cold, VCE 0.48 V to 1.02 V, 52 uA, 18 MHz to 25 MHz, at most 5.4 % overshoot, start-up within 1 us), two figures are worse:

- The ss_cold transfer error is 1.77 % against 1.72 %. It sits at (2, 20) uA, where Qy carries 10 uA a unit and its emitter resistance sets the error, as in the probe. The 0.05 points were not traced further.
- The worst overshoot is 13.1 % against 5.4 %, at the (20, 2) uA steps. The plan does not give the probe's compensation values. The probe's margins of 31 to 40 degrees gave at most 7.4 %, so the step figure alone does not rank two compensations (design review row 23). The loop margins below are 62.8 degrees or more, and at the (20, 2) uA steps the N1 loop has 78 to 89 degrees. A zero of the closed loop from the compensation's series resistors may explain the overshoot, but this was not checked.

### Junctions below the model's fitted Vbe range

The kit's npn13G2 model is fitted for Vbe from 0.65 V to 0.96 V. From a one-off dc walk over the transfer grid on this schematic (2026-12-22, not committed):

- At tt, Qz falls to 0.546 V at Iz = 0.2 uA (11 nA a unit), and Qx1 and Qx2 to 0.636 V at Ix = 2 uA. By hand, 0.665 V at 1 uA a unit (the plan's device table) less UT ln 90 gives 0.549 V for Qz.
- At ss_hot and ff_hot every junction lies below 0.65 V at every grid point (at most 0.62 V).
- At ss_cold every junction stays within the range (0.67 V to 0.81 V). This walk took one dc step from each grid point to the next and did not converge at ff_cold, so ff_cold was not read.
- The trim core's TA is diode-connected, so its Vbe is its VCE in the results table: 0.71 V at tt, 0.79 V at ss_cold and 0.59 V to 0.60 V at the hot corners, which lie below the fitted range.

## Mismatch and the trimmed figure

benches/squaring_reciprocal/mismatch.sp runs one Monte Carlo sample a run, and signoff runs it 40 times with fixed seeds at tt (rows mismatch_sigma and trimmed_extremes). The mismatch comes from the kit's statistical libraries as signoff loads them for a sample: mos_tt_mismatch (sg13_hv MOS), hbt_typ_mismatch (npn13G2, an area factor of 10 % sigma on every instance) and res_typ_mismatch (rppd and rhigh), each drawn with `.option seed`. The fixture's two sg13_hv_pmos mirrors, one making IX and IXB and one making IY, are part of every sample. They are the recommended input circuit (Input source, below).

Each run does this:

1. From the mid code at Ix = Iy = 10 uA, a dc sweep of WALK moves the code and then Ix to 5 uA, with Iy at 10 uA. The TRIM pins are driven by sources whose level follows WALK, so the bits that turn on rise over the first half of the move and those that turn off fall over the second half (make-before-break).
2. The miss is ln(Iz Iy / Ix^2) at the end of the sweep, against the ideal input currents, which VMD and VMDY measure ahead of the two mirrors. The search keeps the highest code with a negative miss and the lowest with a positive one. It steps by the designed step until it has both, then by the secant between them, and stops when they are neighbouring codes. It then takes the one with the smaller miss. A search that has not closed its bracket within 10 codes, or that runs off either end of the code range, leaves no figure.
3. At the chosen code, one more sweep at Ix = Iy = 10 uA, a point the search never visits, gives iz_error_pct = 100 (Iz / 10 uA - 1). The first sweep's mid-code point at 10/10 uA gives iz_error_untrimmed_pct.
4. The trimmed sample is set to -40 C, 125 C and back to 27 C with `option temp` in the same run, and each time the transfer grid is walked as in transfer.sp, in steps of 0.025 grid points. trimmed_extreme_error_pct is the largest |Iz Iy / Ix^2 - 1| over the cold and hot grids.
5. From the pin currents of the same walks the bench also prints how far two parts move away from the search point (5, 10) uA at 27 C, as the largest change in 100 ln over the cold and hot grids. source_drift_pct is the sources' gain, Ix Ixb Iyset / (Iset^2 Iy), with Iset and Iyset the ideal currents. cell_drift_pct is the cell's own error, Iz Iy / (Ix Ixb). A gain trim at one point removes neither.

The search is made against the ideal inputs, so it also trims the gain error of the fixture's mirrors, as a user trimming against their own mirrors would. The sentinels of the search (no code yet below code 0 or above code 63) once counted as a bracket. A sample whose target lay past code 63 then ended on code 64 with a miss of zero, whose bit sources lie outside 0 and 1 (one sample of the 200 below, 31310050). Since 2026-12-23 such a search ends unsettled, and measure.py also refuses a code outside 0 to 63.

| figure (40 samples, tt) | value |
|---|---|
| untrimmed error, sigma | 10.5 % (-17.8 % to +22.7 %) |
| trimmed error at 10/10 uA, sigma (row mismatch_sigma, 1.5 %) | 0.41 % (-1.04 % to +0.73 %) |
| trimmed, worst over the grid at -40 C (row trimmed_extremes, 5 %) | 3.01 % (sample 2) |
| trimmed, worst over the grid at 125 C | 2.06 % (sample 40) |
| source drift, largest | 1.72 % |
| cell drift, largest | 1.98 % |
| codes chosen | 13 to 51, sigma 9.5 codes |

Run: the whole `signoff run` of 2026-12-23 with the resistors drawn as segments and CFY at 4 x 4 um, TRIMOFF held low and the IY mirror. The new segments move every later random draw, so these 40 samples are not those of the runs before, which read 0.46 % and 2.94 % (at 125 C, sample 40) with one body a resistor, and 0.43 % and 2.78 % with an ideal IY source and 12.2 % untrimmed. With the earlier 8/2 um mirror those seeds gave 0.57 % and 3.58 %. The untrimmed spread is above the 8.5 % of the plan's probe and the 9.4 % that the HBT area factor alone gives for a 6/2/18 loop, 0.1 sqrt(1/6 + 1/6 + 1/2 + 1/18). One-off runs of our own on 2026-12-23 (an operating point at the mid code and 10/10 uA a seed, not committed, before the IY change) gave a sigma of ln Iz of 0.089 with only the HBT mismatch, 0.017 with only the MOS mismatch and 0.111 with both, more than the two in quadrature. Why they do not add was not traced. Code 63 raises ln Iz by 0.341 and code 0 lowers it by 0.359, which is 2.8 and 2.9 times the untrimmed sigma of the earlier 40 samples in ln, short of the 3 sigma that design review row 11 asks.

The same bench without mismatch (`--samples 0`, 2026-12-23, tt, 8/2 um mirror) keeps code 32 and reads -0.70 % at -40 C, at (5, 20) uA, and +1.05 % at 125 C, at (2, 2) uA. This is the nominal cell's transfer error at those temperatures, which a gain trim cannot remove.

### 200 samples

Three runs of `signoff sim signoff/squaring_reciprocal.toml mismatch --schematic --samples 200 --seed 3131` were made on 2026-12-23 (seeds 31310001 to 31310200). The first had the 8/2 um fixture mirror and the 0.05 grid step. The second had the recommended 16/4 um mirror, the 0.025 step and the 27 C grid, and drew the same samples. The third has the IY level shift, CFY, TRIMOFF and the second 16/4 um mirror on IY (6 min 46 s with 5 jobs). Its new devices move every later draw, so its samples are others.

| figure (200 samples, tt) | 8/2 um mirror | 16/4 um mirror | IY level shift, IY mirror |
|---|---|---|---|
| samples with a figure | 200 | 200 | 198 (below) |
| untrimmed error, sigma | 10.1 % (-21.7 % to +36.2 %) | 10.1 % (-22.1 % to +37.1 %) | 9.4 % (-21.1 % to +27.7 %) |
| trimmed error at 10/10 uA, sigma | 0.63 % | 0.49 % | 0.48 % |
| trimmed extreme, worst | 4.50 % (31310186, -40 C) | 5.22 % (31310074, -40 C) | 3.91 % (31310098, -40 C) |
| samples over 4 % | 3 | 2 | 0 |
| trimmed extreme, mean and sigma | | 1.68 %, 0.60 % | 1.74 %, 0.56 % |
| source drift, mean, sigma and largest | | 0.58 %, 0.31 %, 1.93 % | 0.89 %, 0.44 %, 2.12 % |
| cell drift, mean, sigma and largest | | 1.21 %, 0.40 %, 2.75 % | 1.16 %, 0.38 %, 2.32 % |
| searches ending more than half a step from zero | 18 | 31 | 25 |
| codes chosen | 6 to 58 | 6 to 59 | 12 to 55 |

The third run's figures are over the 198 samples with a figure. Two left none:

- 31310050 is 32.2 % low untrimmed, beyond code 63's +0.34 in ln Iz. Its search ran off the top of the code range and, with the sentinel bug above, reported code 64 and 34.0 % at -40 C. Rerun from its folder with the mended search, it ends at code 63, 9.3 % short of its target, and leaves no figure. The trim range of 2.8 to 2.9 sigma (design review row 11) is what this sample exceeds.
- 31310132 lost convergence in the operating point of its third search round (gmin and source stepping failed at a new code), so it has no figure. It was not traced.

The source drift now holds both mirrors. It stays within the 2 % the input source section assumes in 194 of 198 samples (largest 2.12 %, 31310114, whose trimmed extreme is 3.02 %).

In the second run, with the 16/4 um mirror, sample 31310074 missed the 5 % row at 5.22 %. Its code search ended at code 31 with a miss of -1.72 %, because the step from code 31 to 32 is 3.97 % in this sample, 3.5 designed steps (design review row 50). Its source drift is 1.65 % and its cell drift 1.99 %. With the 8/2 um mirror the same sample had landed at code 32 with no miss and read 4.35 %. The 40-sample row is met, so no row is pending, but the worst of 200 shows that the major carry of the DAC must be narrowed before the trim is drawn (Trim characterisation). In a first run with the 16/4 um mirror and the 0.05 step, sample 31310145 lost convergence in the -40 C grid walk at its second step, and the finer step converged there.

### Split of the worst samples by source

scripts/mismatch_split.py reruns a sample from signoff's run folder with a group's mismatch scaled to zero in a copy of the kit's model files. Every draw of a device is multiplied by an instance parameter there, so each device still takes its own random number and the other groups keep their draws. Switching a library off would change which random number each device draws. With every scale at 1 the copy gives the sample's figures to the printed digits, and in a small deck a device scaled to zero leaves its neighbour's current unchanged to 15 digits (scripts/test_mismatch_split.py). The code stays as searched, the grid is walked at the deck's own step and in its order, and the drift is taken against the search point at 27 C as in the bench.

Worst drift over the grid in 100 ln, cold and hot, for the five worst samples of the 8/2 um run (`python3 scripts/mismatch_split.py build/mc200/spec/mismatch/tt_sample_3131{0186,0074,0098,0088,0113} --workers 6`, 2026-12-23):

| variant | 186 | 074 | 098 | 088 | 113 |
|---|---|---|---|---|---|
| all mismatch | -4.17 / +2.86 | -4.45 / +2.98 | -3.85 / +2.34 | +3.87 / -2.83 | +3.25 / -2.50 |
| none | -0.99 / +0.84 | -0.95 / +0.80 | -1.12 / +0.84 | -1.17 / +0.88 | -0.93 / +0.79 |
| fixture mirror off | -1.31 / +1.14 | -1.09 / +0.89 | +1.51 / -1.35 | -1.28 / +1.04 | +0.77 / -0.54 |
| cell MOS off | -3.81 / +2.52 | -4.36 / +2.91 | -4.98 / +3.40 | +3.92 / -2.89 | +2.93 / -2.19 |
| HBTs off | -4.23 / +2.88 | -4.39 / +2.95 | -3.82 / +2.33 | +3.77 / -3.14 | +3.23 / -2.54 |
| resistors off | -4.17 / +2.86 | -4.45 / +2.97 | -3.88 / +2.36 | +3.87 / -2.83 | +3.25 / -2.50 |

- In all five the fixture's mirror sets the drift. With its mismatch off, every sample falls to within about 0.5 points of the nominal cell's drift of about 1 %.
- The mirror's gain error, ln(Ix Ixb / Iset^2), moved by -2.8 to -3.9 points (186, 074, 098) and by +2.6 to +3.6 points (113, 088) between the search point and the worst cold point, (2, 20) or (2, 2) uA.
- The cell's own MOS devices are never the largest part. In 098 and 113 they partly cancel the mirror. Ranked one at a time, the trim's devices lead (XMTNR, XMTD5, XMTPN, XMTPF, up to 0.6 points).
- HBT mismatch sets most of each sample's error at 27 C, which the trim removes, and hardly moves the drift. Resistor mismatch moves it by 0.03 points at most.

The two worst samples of the 16/4 um run were split the same way (`--out build/mismatch_split_fixture`). With the mirror's mismatch off and the code kept, 31310074 reads 1.30 % at -40 C and 2.20 % at 125 C, and 31310078 reads 2.66 % and 2.32 %. In 31310078 the cell's own MOS devices are the larger part (-2.66 % of cold drift alone), led by the DAC's reference diode TNR (0.74 points) and its MSB TD5 (0.51 points). This is the drift of the 32 against 32 LSB balance under mismatch that the plan describes, and larger matched devices on both sides of the balance are the lever. Both samples are reproduced by the script's copy to the printed digits. The script walks the grid at the step of the sample's own deck and in the bench's order, because it first reproduced neither sample while it walked at a fixed step of 0.05.

The cell's own part, the worst fixed-code figure with the mirror's mismatch off, is 2.66 %, which leaves more than the 1.25 points of the 5 % row that the plan keeps beside the cell's own part, so the cell was not changed for this. The DAC's irregular steps under mismatch add to it in samples whose code lands on a large step (31310074), and they are taken up in the trim characterisation.

## Input source

IX and IXB must carry the same current. The trimmed figures assume sources whose gain, Ix Ixb Iyset / (Iset^2 Iy), moves by no more than 2 % in ln from its value at (5, 10) uA and 27 C, where the code is searched, anywhere over 2 uA to 20 uA and -40 C to 125 C. The recommended input circuit is two pmos mirrors of one size, one for IX and IXB and one for IY, and it is the test fixture of every bench. With the IX mirror alone (ideal IY) it met the 2 % in every one of the second run's 200 samples (mean 0.58 %, sigma 0.31 %, largest 1.93 %). With both mirrors it meets it in 194 of the third run's 198 (mean 0.89 %, largest 2.12 %), and those four samples still trim to 3.1 % or better. IY sits 1.27 V or more below VDD (Pins), so a cascoded source fits there as well.

| device | role | size | gate area |
|---|---|---|---|
| MFD | pmos diode, fed with Iset | 16/4 um, 4 fingers of 4/4 um | 64 um2 |
| MFX | output into IX | 16/4 um, 4 fingers | 64 um2 |
| MFXB | output into IXB | 16/4 um, 4 fingers | 64 um2 |
| MFDY | pmos diode, fed with Iyset | 16/4 um, 4 fingers | 64 um2 |
| MFY | output into IY | 16/4 um, 4 fingers | 64 um2 |

The IX mirror's three devices take 192 um2 of gate and, at the mirror-pair generator's gate pitch of L + 0.48 um and row height of W + 3.5 um, about 400 um2 drawn with their dummies, and the IY mirror about two thirds of that. That is an estimate, not a drawn cell. The mirror was 8/2 um (2 fingers) before. Its Vth sigma is 4.5 mV um / sqrt(W L), 1.1 mV at 8/2 um and 0.56 mV at 16/4 um, at the same W/L, so its pin voltages and headroom are unchanged. A one-off run of the mirror alone on 2026-12-23 (100 seeds, outputs held at 1.8 V, not committed) gave a sigma of its drift at 2 uA and -40 C of 1.23 % at 8/2 um, 0.61 % at 16/4 um and 0.40 % at 24/6 um. By hand, the drift is sqrt(6) times the change of gm / Id between the two points times the Vth sigma, because the diode's offset enters both outputs. The diode's gm / Id goes from 6.37 / V at 5 uA and 27 C to 10.97 / V at 2 uA and -40 C at 8/2 um, and from 6.27 / V to 10.82 / V at 16/4 um (one-off operating points of the same day), which gives 1.26 % and 0.63 %.

## Trim characterisation

`make trim` runs scripts/trim_characterise.py. It walks every code at Ix = Iy = 10 uA at the five corners and at the tt process at -40 C and 125 C, with one operating point a code. It then runs the mid code twice more, once with TRIMOFF high and once on a copy of the netlist with It = 0, in which the drains of the two VREFB-side switches (TSFL, TSDL) are moved to VREFA with the trim on. It fails when the range is under 0.30 on either side, when a code lowers Iz, when the mid-code shift passes 0.5 % of Iz, or when the trim-off shift passes 0.1 %, which is the relative tolerance (reltol 1e-3) to which an operating point resolves Iz. The table is from `make trim JOBS=3` on 2026-12-23 with the resistors drawn as segments and CFY at 4 x 4 um. The run before that change differed only in the mid-code shift at ss_hot (-0.045 %) and ff_cold (-0.035 %).

| condition | step, ln Iz a code | code 0 | code 63 | worst DNL | at code | monotonic | mid-code shift against It = 0 | trim-off shift against It = 0 |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.01111 | -0.359 | +0.341 | 0.23 LSB | 31 | yes | -0.039 % | -0.0000 % |
| ss_cold | 0.01098 | -0.355 | +0.336 | 0.33 LSB | 3 | yes | -0.032 % | +0.0000 % |
| ss_hot | 0.01102 | -0.356 | +0.338 | 0.18 LSB | 31 | yes | -0.046 % | -0.0001 % |
| ff_cold | 0.01118 | -0.362 | +0.343 | 0.30 LSB | 3 | yes | -0.034 % | -0.0000 % |
| ff_hot | 0.01120 | -0.362 | +0.344 | 0.14 LSB | 31 | yes | -0.049 % | -0.0002 % |
| tt, -40 C | 0.01110 | -0.359 | +0.340 | 0.32 LSB | 3 | yes | -0.032 % | +0.0000 % |
| tt, 125 C | 0.01112 | -0.359 | +0.341 | 0.16 LSB | 31 | yes | -0.047 % | -0.0001 % |

With the trim off, Iz lies within 0.0002 % of the It = 0 copy at every condition, 500 times inside the resolution, so It is zero as far as the characterisation can tell. The trim-off state is the mid code without its 0.04 % to 0.05 % balance error, and every code then gives the same Iz. A one-off check at tt and code 63 on 2026-12-23 read ln Iz 0.3405 above the trim-off state with the trim on, and the copy and the trim-off state 1e-9 apart in ln Iz, so the switches do steer.

![ln Iz against the trim code at the five corners](trim_codes.png)

The figure is written by `scripts/trim_characterise.py --png doc/trim_codes.png`.

- The step holds to within 2 % over the five corners and from -40 C to 125 C, so a code trimmed at 27 C keeps its gain over temperature. The designed step is ln 6 / 160 = 0.0112.
- The mid-code balance stays within 0.05 % of Iz, against the 0.5 % the plan asks (design review row 39). The difference of the two sides does not follow VREFB, because both copies sit under cascodes with one gate and the MSB repeats its reference.
- The hand prediction of one step is It_lsb Rt / UT (scripts/hand_analysis.py, `trim_step`). The script takes It_lsb from the change of TCD's drain current between codes 32 and 33 and Rt from the kit's resistor model at its operating point, and compares with the change of ln Iz in the same run. At tt it gives 145.8 nA x 1866.6 ohm / 25.87 mV = 0.01052 against 0.01027 simulated, 2.4 % apart. The script fails beyond 10 % or on the wrong sign, and its tests show a doubled step and a swapped sign both failing.
- The script also compares each condition's mean step with the designed step ln N / (32 k), read from the drawn core (6 units, 5 segments), a hand value that shares nothing with the simulation. The seven conditions lie from -1.9 % (ss_cold) to +0.1 % (ff_hot) of 0.01120, and the script fails beyond 10 %, which a halved, doubled or reversed step passes by far (`make trim JOBS=2`, 2026-12-23, with TRIMOFF).

### Codes under mismatch

`make trim-mismatch` (`scripts/trim_characterise.py --mismatch 40`) walks codes 24 to 40 at tt, 27 C and 10/10 uA on the 40 samples of the mismatch row, drawn with signoff's seeds 1 to 40, and prints every step in designed steps. It fails only when a run fails. From its run on 2026-12-23 with the IY level shift and TRIMOFF (about 1 min with 4 workers). The new devices move every later random draw, so the samples are not those of the run before.

| step | mean | sigma | lowest | highest | samples above 1.5 | samples above 2 |
|---|---|---|---|---|---|---|
| bit 0 (24 to 25 and the like) | 0.93 | 0.101 | 0.66 | 1.15 | 0 | 0 |
| bit 1 (25 to 26 and the like) | 0.96 | 0.147 | 0.66 | 1.20 | 0 | 0 |
| 27 to 28 | 1.10 | 0.317 | 0.55 | 1.83 | 6 | 0 |
| 31 to 32 | 1.52 | 1.154 | -1.16 | 4.36 | 19 | 12 |
| 35 to 36 | 1.10 | 0.316 | 0.55 | 1.82 | 6 | 0 |
| 39 to 40 | 1.20 | 0.519 | 0.36 | 2.63 | 11 | 3 |

![Steps of codes 24 to 40 in designed steps, 40 mismatch samples](trim_mismatch_steps.png)

The figure is written by `scripts/trim_characterise.py --mismatch 40`.

- 14 of the 40 samples have a step above 2 designed steps and 29 one above 1.5. 3 samples step back at code 32 (the search still brackets its target, but a code there can lie on either side). In the run before the IY change, on other draws, these were 13, 30 and 7.
- Without mismatch (a run before the IY change, whose trim is unchanged) the carries at 28, 32 and 40 are 1.17, 1.22 and 1.17 designed steps, while the bit-0 steps are 0.92. The stacked low bits run about 8 % short of their weight.
- The spread follows the Vth mismatch of the binary bits. With the kit's 7 mV um for Vth and 0.5 % um for the current factor, and gm / Id of 17.8 / V in the bits (one operating point of TD5 at tt, code 63), the bits' sigmas are 1.00, 0.70, 0.50, 0.35, 0.13 and 0.05 LSB from the MSB down. The carry at 32 then has a sigma of 1.37 LSB by hand against 1.15 measured, and the carry at 40 0.63 against 0.52.

Weighed fixes for the DAC, scaled by the measured-to-hand ratio of 0.86 of the run before (0.84 now; no fix is built yet):

| fix | sigma of the worst carry, designed steps | cost |
|---|---|---|
| as drawn | 1.18 | bits 42 um2 of gate, about 214 um2 drawn |
| MSB 4 times larger (32 fingers) | about 0.92 | about 245 um2 more drawn |
| all bits 11 times larger | 0.35 | about 2200 um2 more, beyond the area row |
| top 2 bits thermometer-coded (3 units of 16 LSB) | 0.81 | same gate area, one more switch and a 2-to-3 decoder |
| top 3 bits thermometer-coded (7 units of 8 LSB) | 0.54 | same gate area, four more switches and a 3-to-7 decoder |
| top 4 bits thermometer-coded (15 units of 4 LSB) | 0.33 | same gate area, eleven more switches and a 4-to-15 decoder |

A larger reference diode TNR does not help, since its error is common to every bit and only moves the gain. More DAC current does not help either, because the LSB is set by Rt, and the quiescent row leaves room for at most about 1.7 times the trim's currents. The thermometer-coded upper bits, placed common-centroid in their row, cost no gate area and bring the worst carry under 2 designed steps at 3 sigma with 3 or 4 bits. They are the choice for the DAC that issue 24 draws, with the decoder size still to be found. The second 200-sample run shows why this matters: its only miss of the 5 % row (31310074) is a search that ended 1.72 % from its target on a carry of 3.5 designed steps.

## Run times

On two cores (`taskset -c 0,1` on this machine, 2026-12-23), from the clean-clone run of 6ff699c, read off the times of its output folders, except the rows marked otherwise.

| run | wall time |
|---|---|
| `signoff sim signoff/squaring_reciprocal.toml mismatch --schematic`, 40 samples, before the row cells | 75 s |
| `make margins JOBS=2`, 80 points on the schematic | about 3.5 min |
| `make margins-extracted JOBS=2`, the same points with the extracted array | about 3.5 min |
| `make wiring-transfer JOBS=2` and `make trim JOBS=2` | about 5 min |
| `signoff run signoff/squaring_reciprocal.toml` inside the clean-clone run below | 24 min: spec 883 s, faults 552 s, the layout checks of 13 cells 43 s |
| `bash .ci/run` on a clean clone of commit 6ff699c with an empty HOME, crate downloads included | 41 min 57 s |
| `signoff sim ... mismatch --samples 200 --seed 3131 -j 5`, not on two cores and not in CI | 6 min 46 s |
| `make trim-mismatch`, 40 samples with 4 workers, not in CI | about 1 min |

The run before the row cells took 19 min 3 s, with 450 s of spec and 273 s of faults. The sign-off run has about doubled. Its layout checks add only 43 s, and in the spec stage the mismatch bench took about 4.5 min, the start-up bench 3 min and the step bench 4 min. The likely cause is the changed netlist (29 resistor segments in place of 10 bodies, CFY at 4 x 4 um), which every bench simulates, but this was not traced. The wired ss_cold point of `make wiring-transfer` also needs its off start now (Junction array and its wiring), which costs about 1.5 min. The whole run stays inside CI's 60 minutes. It is over the 50 minutes that the plan gives all three use cases, and its own sign-off run is over the plan's 14 minutes, so the bench times must come down before the next two designs join CI.

## Start-up of the trim core

A delta-Vbe core has a state with no current. A dc walk on one-off copies of the schematic (2026-12-23, not committed) held TA's base at 0 V with an added nmos, released it at the corner's VDD, then swept VDD from there to 2.8 V and up to 3.6 V. With TST the core conducted at every corner as soon as it was released. Without TST it stayed at about 2 pA over the whole sweep at ss_cold and ff_cold, and at tt until VDD reached 3.6 V, while at ss_hot and ff_hot leakage started it. The core therefore has a zero-current equilibrium at the cold corners and at tt.

The startup bench runs its VDD ramp at the mid code and again at code 0, each against an operating point of the same run. Without TST, the ramp at tt, ss_cold and ff_cold leaves the core off. The mid code still settles, because the fixed source and the DAC are both dead and balance, but at the lowest code Iz never reaches its conducting-state value. benches/squaring_reciprocal/measure.py then prints settle_us as the bench's window, 30 us, which is longer than the 20 us limit, so the startup row fails with a figure. signoff's faults check counts trim_startup_removed as caught (whole `signoff run`, 2026-12-23). scripts/test_trim_startup.py (make test) runs the startup deck at tt on the built netlist and on a copy without XMTST, and expects the window from the second.

With the first start-up device (0.5/2 um) the core took 23 us to start at ss_cold, over the 20 us row. At 2/1 um it takes 5.05 us there, and its off current in the conducting state does not show in the core current (5.10 uA at tt with either size).

## Junction array and its wiring

Every npn13G2 of the cell is drawn in loop_core (doc/floorplan.md): the loop junctions in four rows and the trim's 1:6 core with REF in a fifth, 50 units with the dummies, 56.0 um x 31.55 um. It passes drc, lvs, pex and lef in the whole `signoff run` of 2026-12-23, and `make check-primitives` passes both common-centroid groups with REF named in checks/cells.toml.

signoff's extraction gives the array's wires no resistance, also with parasitics = "rc", so the library writes its own network of the drawn wiring. It is built from the same rectangles and vias that the layout holds: every Metal2 jog, Metal3 track and Metal4 spine as a resistor chain between the points where vias land, every via group as one resistor, and the kit cell's own 8 Via1 under each emitter. Values come from the kit's Magic extraction deck, typical (Metal1 110 mohm, Metal2 to Metal4 88 mohm a square, 9 ohm a via) and high-end (135 mohm, 103 mohm, 20 ohm). Spreading inside a wire and the kit cell's own Metal1 are not modelled. `panloop block` writes it as build/loop_core/loop_core.wiring_typical.spice and loop_core.wiring_high.spice, loop_core's netlist with every unit terminal on its own node.

Each Qy and Qx2 unit reaches N3 through 8 Via2 to its track, and each N3 tap has 8 Via3 onto the 1.43 um spine. From a Qy unit's emitter Metal1 to the N3 pin the network gives 3.96 ohm at typical and 8.19 ohm high, of which 1.13 ohm and 2.50 ohm are the kit cell's Via1.

The network was compared with a second extraction of N3, KLayout's own pex module (klayout.pex 0.30, `RNetExtractor` counting squares, scripts/wire_resistance.py), from each unit's emitter Metal2 to the N3 label. The test in scripts/test_wire_resistance.py (make test) holds them within 10 %. A missing via level would move the figure by 40 % or more.

| unit | values | network, ohm | klayout.pex, ohm |
|---|---|---|---|
| Y_1 | typical | 2.836 | 2.763 |
| Y_1 | high | 5.686 | 5.601 |
| Y_2 | typical | 2.780 | 2.706 |
| Y_2 | high | 5.620 | 5.535 |
| X2_1 | typical | 3.188 | 3.114 |
| X2_1 | high | 6.098 | 6.012 |

`make wiring-transfer` (scripts/wiring_transfer.py) runs the transfer bench's points with the network in place of loop_core's schematic. Both runs of a point walk from (10, 10) uA, Iy first, with 1000 iterations a step allowed, because at ss_cold the wired array needs more than the default 50 at some steps. Where a walk fails, it is run once more from every HBT flagged off at the finest step, then at the finer steps. With the resistors drawn as segments and CFY at 4 x 4 um, the wired (2, 20) uA point at ss_cold lost its first operating point at every step (the self-heating nodes returned NaN), and the off start reached it. Figures from that target on 2026-12-23 with the segments and CFY at 4 x 4 um. The run with one body a resistor and CFY at 3 x 3 um read up to 0.001 points further from zero in the first two columns and gave the same changes (the run before the IY change gave -0.119 %, -0.085 %, -0.324 % and -0.190 %):

| corner | values | (Ix, Iy) | schematic | with the network | change |
|---|---|---|---|---|---|
| tt | typical | (2, 20) uA | -0.874 % | -0.993 % | -0.119 % |
| tt | typical | (20, 2) uA | -0.477 % | -0.561 % | -0.085 % |
| ss_cold | high | (2, 20) uA | -1.608 % | -1.933 % | -0.325 % |
| ss_cold | high | (20, 2) uA | -0.828 % | -1.018 % | -0.190 % |

The largest change, -0.325 % at ss_cold, is within the plan's 0.35 % budget for emitter wiring, with 0.025 points to spare. The slow corner is taken with the high-end values, and the cold one because a drop weighs most against the smaller UT. At (2, 20) uA Qy carries 10 uA a unit, and its units' paths to the pin in parallel are 1.97 ohm at typical. By hand, d ln Iz = (Ix (R_X1 + R_X2) - Iz R_Z - Iy R_Y) / UT with each R its junction's unit paths in parallel, -0.140 % at tt against -0.119 % simulated. The hand figure counts the shared taps and spine once a unit and so is the larger, and the test in scripts/test_wiring_transfer.py holds the simulated change between 0.6 and 1.0 of it. Against the probe's network of the four-row array (-0.34 % at typical and -0.69 % high), the more Via2 and Via3 and the shorter N3 tracks cut the term by 2.9 and 2.1 times. The figures signoff judges still carry no wiring resistance, so the transfer rows stay optimistic by up to 0.33 points until the whole cell is signed off on an extraction that carries the network (design review row 43).

## Loop margins

scripts/loop_margin.py measures the loop gain of each feedback loop with Tian's probe: a 0 V source in series at the break and a current source into the driving net, with two ac runs. The loops and their breaks are these:

| loop | break | what it holds |
|---|---|---|
| n1 | gate of LS1, from IX | Qx1's collector current, through the N1 sink |
| n3 | gate of LS3, from IXB | Qx2's collector current, through the N3 sink |
| n2 | gate of FN2, from G2 | Qy's collector current, through LSY and CFY in parallel and the N2 follower |
| buffer | gate of FO, from XF | VREFA, in the super source follower |

The other feedback in the cell is the diode connection of B0, P0, R1 and QREF, single devices that are not measured. Each run first walks the inputs from (10, 10) uA to its point with the probe in place, then starts the ac run from nodesets of every node at the walk's end, with the array's dummies flagged off (with them on, this start also fails at tt). Where that operating point fails, the run starts again with every npn13G2 flagged off as the first guess. Before the IY level shift, every loop needed this second start at (2, 20) uA (Iz = 0.2 uA) at ss_hot and ff_hot. In the runs below every point started from the nodesets. The operating point reached must lie within 1 mV of the walk at every node, or the run gives no figure. The margin is 180 degrees plus the phase of the loop gain where it crosses 0 dB, with the phase unwrapped from 1 Hz. The target is at least 60 degrees.

Phase margin in degrees and unity-gain frequency in MHz, from `make margins JOBS=4` (`scripts/loop_margin.py --workers 4`) on 2026-12-23 with the resistors drawn as segments (RCX1 3 x 3.15 um, RCX2 and RCY 6 x 3.1 um, RE 8 x 3.165 um) and CFY at 4 x 4 um. The trim is at the mid code, and IX, IXB and IY are fed from the fixture's 16/4 um mirrors. All 80 figures were measured, and every one meets the target. The least is 69.2 degrees, on n1 at ff_hot and (20, 20) uA. The buffer loop has 69.4 to 79.7 degrees at 14.1 MHz to 29.6 MHz.

Against the run before the resistors were split and CFY grew (one body each, CFY 3 x 3 um, same day), n1 and n3 moved by less than 0.8 degrees, the buffer by 0.1 degrees, and n2 by -0.7 to +2.8 degrees. A first split into whole 3.4 um segments (RCX1 10.2 um, RCX2 and RCY 20.4 um), which raised the series resistors by 7 % to 9 %, had moved n2 by -4.0 to +4.9 degrees and n3 by -4.5 to +3.9 degrees, and its least n2 point fell from 74.9 to 71.3 degrees (ss_cold, (20, 20) uA).

| loop | corner | (2, 2) uA | (2, 20) uA | (20, 2) uA | (20, 20) uA |
|---|---|---|---|---|---|
| n1 | tt | 85.3 / 9.57 | 80.6 / 10.5 | 72.9 / 62.8 | 77.0 / 43.2 |
| n1 | ss_cold | 86.2 / 11 | 83.9 / 12.1 | 80.7 / 55 | 81.0 / 48.7 |
| n1 | ss_hot | 85.6 / 6.43 | 82.2 / 6.9 | 77.8 / 43.1 | 78.8 / 32.2 |
| n1 | ff_cold | 83.6 / 13.1 | 77.6 / 14.7 | 69.2 / 80.3 | 73.9 / 51.6 |
| n1 | ff_hot | 81.5 / 7.85 | 78.1 / 8.36 | 80.9 / 36.1 | 69.2 / 34.1 |
| n3 | tt | 90.3 / 10.4 | 86.0 / 31.1 | 102.3 / 116 | 91.8 / 143 |
| n3 | ss_cold | 101.2 / 12.3 | 92.0 / 50.1 | 94.7 / 167 | 79.4 / 222 |
| n3 | ss_hot | 87.6 / 7.02 | 81.8 / 19.8 | 107.5 / 80.4 | 96.6 / 96 |
| n3 | ff_cold | 90.9 / 14.3 | 86.1 / 43.3 | 99.9 / 137 | 89.9 / 174 |
| n3 | ff_hot | 82.3 / 8.55 | 70.0 / 21.7 | 106.2 / 65.4 | 95.6 / 76.4 |
| n2 | tt | 91.3 / 11.3 | 99.2 / 52.9 | 77.9 / 8.95 | 95.7 / 312 |
| n2 | ss_cold | 109.3 / 16.3 | 103.2 / 93.9 | 95.2 / 10.1 | 77.3 / 412 |
| n2 | ss_hot | 87.9 / 7.52 | 93.2 / 30.3 | 78.2 / 6.65 | 101.7 / 192 |
| n2 | ff_cold | 93.9 / 16 | 101.2 / 80.4 | 76.4 / 11.3 | 93.8 / 441 |
| n2 | ff_hot | 84.1 / 9.1 | 83.3 / 30.8 | 80.4 / 8.68 | 108.4 / 190 |
| buffer | tt | 71.0 / 21.6 | 72.0 / 23.1 | 76.7 / 20.4 | 73.9 / 22.3 |
| buffer | ss_cold | 71.4 / 22.3 | 72.2 / 23.3 | 75.3 / 21 | 74.4 / 22.6 |
| buffer | ss_hot | 70.7 / 15.9 | 71.2 / 17.3 | 79.7 / 14.1 | 73.6 / 16.6 |
| buffer | ff_cold | 71.1 / 28 | 72.1 / 29.6 | 75.9 / 27.1 | 73.8 / 28.6 |
| buffer | ff_hot | 70.0 / 20.1 | 69.4 / 21.7 | 75.8 / 18.8 | 72.3 / 20.9 |

Against the results file of the run before the IY level shift (Qy under a cascode, FN2 driven from IY, an ideal IY source, the break at FN2's gate from IY), n2 moved by -3.4 to +6.2 degrees, n1 at (20, 2) uA lost 3.8 to 5.1 degrees, n3 moved by -0.3 to +2.2 degrees and the buffer lost 0.6 to 3.4 degrees. We have not traced the n1 and buffer changes.

- At (10, 10) uA, outside the sweep, the Qx loops cross 0 dB at 21.7 MHz to 36.9 MHz (n1) and 40.4 MHz to 124 MHz (n3) over the five corners, with at least 72.4 degrees (`scripts/loop_margin.py --points 10,10 --loops n1 n3`, 2026-12-23, with CFY). The plan asks more than 20 MHz of each.
- Design review row 19 expected the low points at (2, 2) uA for n3 and at (2, 20) uA for n1. Both loops do cross 0 dB lowest at (2, 2) uA at every corner. Their margins, however, are least at (2, 20) uA for n3 (at (20, 20) uA at ss_cold), and for n1 at (20, 2) uA, except at ff_hot, where it is (20, 20) uA. At (2, 20) uA n3 is lowest at the hot corners (82.5 and 70.1 degrees).
- n2 at (20, 20) uA crosses at 191 MHz to 431 MHz, and n3 at Ix = 20 uA at 65.5 MHz to 224 MHz. The schematic has no wiring capacitance, which the run with the extracted array below adds.
- At ff_cold and (20, 20) uA the n2 loop gain starts at -180 degrees and its phase rises towards -90 degrees, which puts a right-half-plane pole near 160 Hz into the loop gain. Before the level shift this was seen at Iy = 20 uA at tt, ss_cold and ff_cold, and a one-off run with self-heating off on Qy alone traced it to Qy's self-heating at 10 uA a unit. That run was not repeated on the present circuit. Over 1 Hz to 10 GHz, arg(1 + T) of this point turned by +175 degrees (+177 with the extracted array), against -1.1 to -4.4 degrees at the other n2 points, in runs with the break still at LSY's gate, so the Nyquist plot circles -1 once counter-clockwise, which is what a stable closed loop with one such pole needs. The script reads the margin from the -180 degree start. A reversed probe or a latch would fall from there instead, and give a negative margin. The line carries low_frequency_phase_deg=-180 in the script's output.

One margin is compared with a hand model of the broken loop, in scripts/test_loop_margin.py (make test). It is the n1 loop at tt and (2, 20) uA. The hand model is a chain of first-order stages:

- the LS1 follower into the SN1 gate, 37.8 uS against 141 fF with SN1's drain overlap taken with its gain, a pole at 42.6 MHz
- the SN1 sink into N1, where Qx1 (76.1 uS) and Qz (7.6 uS) load 68 fF and SN1's 17.4 fF overlap, a pole at 157 MHz
- Qx1 into the CX1 cascode source, 57.1 uS against 22.4 fF, a pole at 406 MHz
- the IX node, RCX1 (5.28 kohm) in series with CCX1 (603 fF), a zero at 50.0 MHz, beside 21.3 fF and the fixture mirror's 4.3 nS

The model takes the n2, n3 and buffer loops as closed, so N2 and VREFA are ac ground. The MOS conductances and capacitances and the HBT currents and junction capacitances come from an ngspice operating point of the same run. The HBT transconductance is Ic / (NF UT) by hand, and RCX1 and CCX1 come from their geometry. With RCX1 as three 3.15 um segments and CFY at 4 x 4 um, the model gives 10.44 MHz and 82.6 degrees, and the script 10.49 MHz and 80.6 degrees (the test alone, 2026-12-23), as with RCX1 as one 10 um body. The test holds them within 20 % in frequency and 6 degrees, which a factor of 2 or a swapped sign would leave. In a one-off ac run before the IY change, N2, N3 and VREFA moved by about 12 % of N1 near 9 MHz, which is the likely cause of the 2 degree gap.

The comparison of a margin with the extracted step response at the same point needs the whole layout and is not done yet.

### With the extracted array

`make margins-extracted` extracts loop_core with `signoff extract` into build/extract_loop_core and build/extracted, then runs the same 80 points with that netlist in place of loop_core's schematic (`--array build/extracted/loop_core.spice`). The rest of the cell stays the schematic, so G2, LSY and CFY carry no wiring capacitance and no NWell. The figures below, with the change against the schematic run above in brackets, are from `make margins-extracted JOBS=4` on 2026-12-23 with the resistors drawn as segments and CFY at 4 x 4 um. That run measured 79 points. Its dc walk for n2 at ff_cold and (2, 20) uA lost the operating point at 0.04 of the way, and the script now runs such a walk again at a quarter of the step (scripts/test_loop_margin.py, WalkRetry). The point was then measured alone with the same netlist (`scripts/loop_margin.py --array build/extracted/loop_core.spice --corners ff_cold --points 2,20 --loops n2`, same day) and is in the table. Every one of the 80 meets 60 degrees. The least is 63.8 degrees, on n1 at ff_cold and (20, 2) uA, and the least of n2 is 70.6 degrees at ss_cold and (20, 20) uA.

| loop | corner | (2, 2) uA | (2, 20) uA | (20, 2) uA | (20, 20) uA |
|---|---|---|---|---|---|
| n1 | tt | 83.7 / 9.57 (-1.6) | 78.2 / 10.5 (-2.4) | 67.8 / 61.2 (-5.1) | 75.8 / 43.2 (-1.2) |
| n1 | ss_cold | 84.3 / 11 (-1.9) | 81.4 / 12.1 (-2.5) | 78.1 / 54.4 (-2.6) | 79.8 / 48.5 (-1.2) |
| n1 | ss_hot | 84.2 / 6.42 (-1.4) | 80.1 / 6.91 (-2.0) | 73.1 / 42.5 (-4.7) | 77.7 / 32.3 (-1.0) |
| n1 | ff_cold | 81.8 / 13.1 (-1.8) | 74.9 / 14.7 (-2.7) | 63.8 / 77.9 (-5.4) | 72.6 / 51.6 (-1.3) |
| n1 | ff_hot | 79.8 / 7.85 (-1.7) | 75.7 / 8.38 (-2.5) | 75.8 / 36.4 (-5.1) | 68.3 / 34.1 (-0.9) |
| n3 | tt | 89.2 / 10.4 (-1.1) | 80.3 / 31.2 (-5.7) | 100.7 / 115 (-1.7) | 88.8 / 143 (-3.0) |
| n3 | ss_cold | 100.1 / 12.3 (-1.1) | 87.7 / 47.2 (-4.3) | 92.5 / 167 (-2.2) | 75.2 / 220 (-4.2) |
| n3 | ss_hot | 86.6 / 7.03 (-1.0) | 77.2 / 20 (-4.5) | 106.1 / 80 (-1.4) | 94.3 / 95.9 (-2.3) |
| n3 | ff_cold | 89.7 / 14.3 (-1.2) | 79.8 / 43.2 (-6.3) | 98.2 / 137 (-1.6) | 86.8 / 175 (-3.1) |
| n3 | ff_hot | 81.1 / 8.57 (-1.2) | 65.5 / 22 (-4.5) | 105.0 / 64.9 (-1.2) | 93.9 / 76 (-1.7) |
| n2 | tt | 89.7 / 11.2 (-1.6) | 90.8 / 46.7 (-8.4) | 77.2 / 8.9 (-0.7) | 87.9 / 269 (-7.9) |
| n2 | ss_cold | 106.6 / 16.3 (-2.6) | 98.7 / 82.7 (-4.5) | 94.5 / 10 (-0.7) | 70.6 / 353 (-6.8) |
| n2 | ss_hot | 86.6 / 7.5 (-1.4) | 85.0 / 28.1 (-8.2) | 77.4 / 6.62 (-0.8) | 95.1 / 171 (-6.6) |
| n2 | ff_cold | 92.1 / 15.9 (-1.8) | 92.7 / 69.4 (-8.5) | 75.7 / 11.3 (-0.6) | 84.9 / 371 (-8.9) |
| n2 | ff_hot | 82.4 / 9.07 (-1.6) | 74.4 / 29.5 (-9.0) | 79.3 / 8.64 (-1.1) | 100.7 / 164 (-7.7) |
| buffer | tt | 68.1 / 21.3 (-2.8) | 68.0 / 23.4 (-4.0) | 75.0 / 20 (-1.8) | 71.5 / 22.1 (-2.4) |
| buffer | ss_cold | 68.6 / 22 (-2.7) | 69.1 / 23.4 (-3.1) | 73.5 / 20.7 (-1.8) | 72.3 / 22.4 (-2.1) |
| buffer | ss_hot | 68.1 / 15.7 (-2.6) | 67.1 / 17.5 (-4.1) | 78.1 / 13.8 (-1.6) | 71.2 / 16.5 (-2.3) |
| buffer | ff_cold | 68.1 / 27.5 (-3.0) | 68.1 / 30 (-4.0) | 74.1 / 26.5 (-1.9) | 71.3 / 28.3 (-2.5) |
| buffer | ff_hot | 66.9 / 19.7 (-3.0) | 64.1 / 22 (-5.3) | 73.9 / 18.3 (-1.9) | 69.5 / 20.7 (-2.8) |

Fifteen points lost more than 5 degrees against the schematic:

- n2 at (2, 20) uA at tt, ss_hot, ff_cold and ff_hot (8.2 to 9.0 degrees)
- n2 at (20, 20) uA at every corner (6.6 to 8.9 degrees)
- n3 at (2, 20) uA at tt and ff_cold (5.7 and 6.3 degrees)
- n1 at (20, 2) uA at tt, ff_cold and ff_hot (5.1 to 5.4 degrees)
- the buffer at ff_hot and (2, 20) uA (5.3 degrees)

Against the extracted run before the resistors were split and CFY grew (same day), the least margin stayed on n1 at ff_cold and (20, 2) uA (63.8 degrees in both), and the least n2 point rose from 68.0 to 70.6 degrees. The first split into whole 3.4 um segments had put that n2 point at 64.1 degrees. With LSY's drawn NWell as a diode estimate it reads 63.9 degrees (The G2 node and CFY, below).

Against the extracted run before the IY level shift, n2 moved by -3.4 to +5.6 degrees and n1 lost up to 5.5 degrees (ss_cold, (20, 2) uA). The least margin moved from n3 at ff_hot and (2, 20) uA (64.6 degrees, now 65.6) to n1 at ff_cold and (20, 2) uA (68.1 degrees, now 63.8). The least n2 point is 68.0 degrees (ss_cold, (20, 20) uA), which the NWell estimate lowers to 61.2 degrees (The G2 node and CFY, below). The wiring network of loop_core (Junction array and its wiring) is not part of these runs.

The first run with the extracted array (same day, the array's band lines at a fixed 0.48 um pitch and the earlier 0.6 pF and 0.29 pF capacitors) left two points under the target, n3 at 57.8 degrees and the buffer at 56.5 degrees, both at ff_hot and (2, 20) uA. One-off runs of that point (not committed) found the cause in the wiring capacitance. Without any of the array's capacitors the margins equalled the schematic's, and with only VREFA's capacitors kept the buffer lost 6.1 degrees. Two changes brought the points back. The band lines now share the band's height with long and short tracks in turn (doc/floorplan.md), which cut N2 to VREFA from 14.4 fF to 6.4 fF and CZ to N1 from 21.0 fF to 8.7 fF and gave 60.1 and 58.9 degrees. The IXB capacitor then went from 20 um to 22 um square and the buffer's from 14 um to 16 um, which gave 64.6 and 66.4 degrees. Every bench was run again on the schematic after the change (Results, Mismatch and the trimmed figure, Trim characterisation).

### The G2 node and CFY

LSY's source G2 adds a pole-zero pair to the n2 loop. LSY drives G2 as a follower at 5 uA (51 uS at ss_cold and (20, 20) uA), and its gate-source capacitance (19.5 fF with overlap) couples IY forward onto G2. The capacitance from G2 to ground therefore sets how far the pole lies below the zero. In the netlist that capacitance is only the junctions and overlaps of LSY, BLSY and FN2. LSY's body is G2, so its NWell and the well's junction to the substrate also hang on G2, and the sg13_hv_pmos model has no well diode. We estimate that junction with the kit's ddnwpsub diode (XNWLSY, G2 to VSS), which models a deep-NWell ring to the substrate. It is sized to the NWell that the mirror_pair_pmos generator draws around its fingers and tap row, applied to LSY's two 4/1 um fingers (about 4.64 um x 7.6 um). At G2's voltage at (20, 20) uA this gives 11.1 fF at ss_cold (2.61 V), 12.1 fF at tt and 12.2 fF at ff_hot. It remains an estimate until LSY is laid out and extracted.

CFY lies in parallel with LSY's gate-source capacitance. The capacitive divider from IY to G2 then lies nearer unity, and the pair closes up. The table below was taken with CFY at 3 um x 3 um (14.0 fF typical and 15.3 fF at cap_wcs and -40 C) and the compensation resistors as single bodies. It gives n2 at ss_cold and (20, 20) uA in degrees, the least n2 point in each case.

| loop_core | NWell estimate | without CFY | with CFY |
|---|---|---|---|
| schematic | no | 68.9 | 74.9 |
| schematic | yes | 60.2 | 67.6 |
| extracted | no | 62.2 | 68.0 |
| extracted | yes | 54.0 | 61.2 |

The script first broke n2 at LSY's gate. CFY joins IY to G2 beside that break, so its path stayed closed, and the two breaks then differed by -2.7 to +13.6 degrees, while without CFY they agreed within 0.5 degrees at every point. The break is now at FN2's gate, which cuts both paths, and scripts/test_loop_margin.py checks that LSY and CFY stay on IY and G2 behind it. The schematic and extracted rows without the estimate come from `make margins` and `make margins-extracted` above (with CFY) and from one-off runs of the same day on the netlist before CFY. The rows with the estimate come from one-off runs with the ddnwpsub diode added to a copy of the netlist (XNWLSY), the n2 points at FN2's gate. With the estimate on all 80 points, but with n2 still broken at LSY's gate, the least margins were 68.6 degrees (n3, ff_hot, (2, 20) uA) on the schematic and 63.9 degrees (buffer, ff_hot, (2, 20) uA) with the extracted array, and the estimate moved n3 by up to -2.5 degrees and n1 and the buffer by less than 0.7 degrees.

LSY is now drawn in the test cell sr_level_shift (doc/floorplan.md), and its NWell there is 7.06 um x 6.66 um (47.0 um2), larger than the 35 um2 of the estimate above. One-off runs on 2026-12-23 (not committed) put a ddnwpsub of the drawn size on G2 (w = 7.06 um, l = 6.66 um) in a copy of the netlist and measured n2 at ss_cold and (20, 20) uA with the extracted array:

| resistors | CFY | n2, extracted array, with the drawn NWell |
|---|---|---|
| whole 3.4 um segments (RCX1 10.2 um, RCX2 and RCY 20.4 um, RE 8 x 3.25 um) | 3 x 3 um | 56.7 degrees |
| the same | 4 x 4, 5 x 5, 6 x 6 um | 59.5, 61.4, 62.5 degrees |
| segments that keep the single bodies' values | 3 x 3 um | 61.0 degrees |
| the same | 4 x 4 um | 63.9 degrees |
| the same | 5 x 5 um | 65.9 degrees |

The cell keeps the values and takes CFY at 4 x 4 um, which leaves 3.9 degrees over the target at this point with the drawn well. The same point on the schematic with the drawn well gives 70.1 degrees. At tt and ff_hot, and at (2, 20) uA, n2 keeps 70 degrees or more in these runs.

## Hand analysis of the transfer error

`panloop analyse` predicts the loop's transfer error from the kit's npn13G2 card (crates/panloop/src/analysis.rs). Each junction is solved per unit with the card's transport current over qb (forward and reverse Early, high injection), its base current from IBEI and IBEN, emitter resistance, base resistance with RBI divided by qb, and self-heating through the unit's own thermal resistance. Iz is then found so that the loop closes, with VREFA - VREFB set by the reference nodes and by any offset between them that the circuit sets (`--offset`, It Rt of the trim). Rt is the kit's rppd card at the corner, and the buffer's output resistance is taken as 150 ohm, the plan's limit. The module has no MOS model, so each junction's collector-base voltage is an input. A term is the error with that one effect on, less the error with none. The total has every effect on and differs from the sum of the terms by their interaction.

The temperature mapping follows ngspice's VBIC rather than the VBIC text in two places, because the prediction is held against ngspice:

- The card is mapped to the ambient temperature first, and the self-heating rise is mapped from there, so the ambient NF sets the exponent of IS over the rise.
- ngspice reads the card's xrb as XRBX alone and leaves RBI at its 27 C value. With copies of the card in which xrb was renamed xrbx and then xrbi, ngspice gave -8.801 % and -8.813 % at the point below at ss_hot, against -8.801 % with the card as it is.

Both were found with one-off runs on 2026-12-23, not committed, of the forced loop described below with one unit a junction at Ix = 5 uA, Iy = 100 uA and every VCB at 0.2 V. Mapped straight from 27 C, the prediction there was 0.22 points below ngspice at ss_cold and 0.10 points above it at ff_hot. With both, and with RBI divided by qb as VBIC does, it lies within 0.004 points of ngspice at tt, ss_cold, ss_hot and ff_hot.

`python3 scripts/hand_analysis.py` (run by `make test`) holds the prediction against ngspice. On the cell it walks from (10, 10) uA to each point, reads the collector-base voltages there, and compares the predicted total with the loop error of the same run, taken from the junctions' own collector currents as Iz Iy / (Ix1 Ix2) - 1. A prediction holds within 0.05 percentage points, or 1 % of the simulated error where that is larger. The figures below are from `python3 scripts/hand_analysis.py --terms` on 2026-12-23, after the trim was added, with Rt at 1.87 kohm (tt). Every case is within the tolerance.

| term, % | tt (10, 10) | tt (20, 2) | tt (2, 20) | ss_hot (10, 10) | ss_hot (20, 2) | ss_hot (2, 20) |
|---|---|---|---|---|---|---|
| emitter resistance | -0.240 | -0.582 | -1.008 | -0.202 | -0.486 | -0.847 |
| high injection (IKF) | -0.098 | -0.240 | -0.413 | -0.098 | -0.238 | -0.413 |
| self-heating | +0.096 | +0.180 | +0.348 | +0.063 | +0.109 | +0.208 |
| Qx2 base current in Rt | +0.090 | +0.174 | +0.020 | +0.212 | +0.412 | +0.045 |
| forward Early | +0.033 | +0.017 | +0.003 | +0.040 | +0.022 | +0.001 |
| reverse Early | -0.005 | -0.007 | -0.037 | -0.006 | -0.009 | -0.044 |
| base resistance | -0.001 | -0.002 | -0.004 | -0.003 | -0.006 | -0.012 |
| Qz base current in the VREFA buffer | 0 | 0 | 0 | 0 | 0 | 0 |
| predicted total | -0.104 | -0.410 | -1.031 | +0.034 | -0.130 | -1.004 |
| ngspice, junction currents | -0.144 | -0.450 | -1.068 | -0.012 | -0.176 | -1.043 |
| ngspice, pin currents | -0.144 | -0.450 | -1.053 | -0.005 | -0.172 | -0.302 |
| beta of Qx2 | 696 | 719 | 639 | 249 | 254 | 236 |

- At (2, 20) uA Qy carries 10 uA a unit, and its emitter resistance and high injection set the error. Self-heating of Qy takes back about a third.
- Qx2's base current through Rt is the largest term at ss_hot and (20, 2) uA, where beta falls to 254. It is +0.41 %, below the plan's 0.75 %, because Rt is 2.07 kohm there.
- The buffer's drop is common to both bases, so it leaves the loop alone. It only shifts VREFA (0.13 mV at ss_hot and (20, 2) uA).
- Each cell point now passes the trim's offset of its own run as `--offset`: VREFA - VREFB less Qx2's base current times Rt, both read from the same row, because the analysis adds the base current's drop itself (its reference_b term). The offset was -10.5 uV at tt and -16.3 uV at ss_hot, the trim's mid-code shift of -0.040 % and -0.046 %. The simulated error is then taken against the same trimmed ideal. The gap between prediction and ngspice fell from 0.036 to 0.046 points to -0.007 to +0.001 points (`scripts/hand_analysis.py --terms` with the 8/2 um fixture mirror and `make test` with the 16/4 um one, 2026-12-23, the same gaps). The tables above predate this change and carry the old offset of zero.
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

One run of every bench at the crossings on 2026-12-23, with the IY level shift, CFY, TRIMOFF and the IY mirror: `signoff sim signoff/squaring_reciprocal_crossings.toml BENCH --schematic`. The file holds the crossing corners and the same benches, and CI does not run it. The quiescent current is the largest of codes 0, 32 and 63 and the trim-off state, and the start-up time the largest of the mid code, the lowest code and the trim-off state.

| corner | process | res, cap | hbt | VDD | temp | transfer error | VCE max | least input room | bandwidth | quiescent | start-up | overshoot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | wcs | wcs | 3.6 V | -40 C | 1.51 % | 1.040 V | 1.414 V (IX) | 24.8 MHz | 79.84 uA | 1.43 us | 11.4 % |
| ff_hot_3v0 | ff | bcs | bcs | 3.0 V | 125 C | 0.35 % | 0.791 V | 1.139 V (IX) | 25.4 MHz | 97.47 uA | 0.79 us | 5.5 % |
| ss_cold_passives_fast | ss | bcs | wcs | 3.0 V | -40 C | 1.61 % | 0.993 V | 0.806 V (IX) | 33.0 MHz | 82.77 uA | 4.53 us | 10.7 % |
| ss_hot_passives_fast | ss | bcs | wcs | 3.0 V | 125 C | 0.63 % | 0.816 V | 0.880 V (IX) | 25.3 MHz | 97.09 uA | 0.83 us | 6.8 % |
| ff_cold_passives_slow | ff | wcs | bcs | 3.6 V | -40 C | 0.67 % | 1.023 V | 1.663 V (IX) | 24.8 MHz | 80.18 uA | 1.13 us | 11.4 % |
| ff_hot_passives_slow | ff | wcs | bcs | 3.6 V | 125 C | 0.28 % | 0.823 V | 1.761 V (IX) | 19.4 MHz | 91.73 uA | 1.00 us | 5.7 % |

IY leaves 1.57 V or more at every crossing. IX at ss_cold_passives_fast leaves 0.806 V, the least of any run and 6 mV above the plan's 0.8 V.

The cell meets every row that its benches print at every crossing, against the 5 % row of the extreme corners for the transfer error. No crossing becomes a row of the specification. The run is repeated on the extracted cell once the layout exists.
