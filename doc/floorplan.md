# Floorplan of the squaring-reciprocal cell

The cell is planned as a stack as wide as its loop array (56.0 um). The array with the trim's PTAT row sits at the bottom in its guard ring, the MOS rows and the resistor row are placed over it, and the compensation capacitors lie on Metal5 and TopMetal1 over both. Every size in this note is that of a built cell, measured in the whole `signoff run signoff/squaring_reciprocal.toml` of 2026-12-23 (figure CELL.area_um2, LEF SIZE), unless a line names another run. The specification's area row is 4000 um2, with a stretch row of 2500 um2.

## Unit pitch

Each unit is the kit's npn13G2 cell, placed unmodified. Its substrate tie is a ring of Activ 6.3 um x 6.71 um and 0.5 um wide. Two ways of joining neighbouring rings were drawn by the tiler (`ties` in the block description) and run through signoff.

| ties | pitch | area a unit | loop_core area | run |
|---|---|---|---|---|
| shared (one ring edge over the other) | 5.8 um x 6.21 um | 36.0 um2 | 1654.1 um2 | one-off `signoff run --only drc,lvs,pex` on loop_core built with `ties = "shared"`: drc, lvs (40 devices, 10 ports) and pex passed |
| abutted (the two edges side by side) | 5.3 um x 5.71 um | 30.3 um2 | 1447.0 um2 | CI run `signoff run signoff/squaring_reciprocal.toml`: drc, lvs (40 devices, 10 ports), pex and lef passed |

At the abutted pitch each unit's tie edge lies inside its neighbour's ring. The kit deck then asks for contacts within 6 um of every part of the tie (LU.d1), so every horizontal tie line and both outer vertical lines carry a contact row and a Metal1 strap to VSS. The vertical tie segments between columns are 5.71 um long and end on contacted lines. We use the abutted pitch.

## The loop array

`loop_core` holds every npn13G2 of the cell in one ring. The loop junctions at 6/2/18 units (Qz 18, Qx1 6, Qy 2, Qx2 6) fill four rows of 8, and the trim's 1:6 PTAT core with the reference stack's REF fills a fifth row, with a dummy column at each row end. The two are separate common-centroid groups, named in the block description and in checks/cells.toml. In the loop group each junction's units sit in pairs that are point-symmetric about the group centre. Qy and Qx2, the two junctions on N3, take the two centre columns of all four rows, so that the N3 tracks stay short. In the PTAT row TA and REF take the two centre columns, half a pitch either side of the row centre, and TB's six units sit three on each side. The 12/4/36 sizing would need 64 loop units and about 2500 um2 for the array alone, which leaves too little of the 4000 um2 row for the rest, so 6/2/18 is kept.

| item | size | area |
|---|---|---|
| 50 units at 5.3 um x 5.71 um | 54.0 um x 29.55 um over the outer tie rings | 1596 um2 |
| guard ring, 0.3 um gap and 0.5 um ring, pSD margin | 1.0 um on each side | 171 um2 |
| loop_core | 56.0 um x 31.55 um | 1766.8 um2 |

The size is that of the built cell in the CI run `signoff run signoff/squaring_reciprocal.toml` (figure loop_core.area_um2), where drc, lvs (50 devices, 15 ports), pex and lef passed.

Routing of the array costs no area.

- Each row has two Metal3 emitter slots 0.61 um wide and 0.24 um apart (Mn.e) over the emitters. Every unit reaches its slot through 8 Via2 (4 columns that keep the Metal2 endcap, 2 rows). The kit cell itself joins the emitter's Metal1 and Metal2 with 8 Via1.
- Collector and base nets run on 0.24 um Metal3 tracks in the band between rows, reached by Metal2 jogs with one Via1 and one Via2.
- Every track ends just past its last via or its spine tap. The longest emitter track of a row takes the upper slot, and a shorter one shares a slot where the two do not overlap. TA's emitter is on VSS, so its track runs to the left dummy, whose emitter the dummy straps to the ties.
- One Metal4 spine a net carries its pin. Emitter spines are 1.43 um wide and take 8 Via3 at every tap, the others 0.5 um with one Via3. Emitter nets place their spines first, then the nets with the shortest tracks, each where it stretches its tracks least. Spines that cross the same rows keep 1 um apart, and two emitter spines 3 um.

- Between two rows the band lines share the band's height in equal gaps, and long and short tracks alternate, so that no two long loop tracks run side by side.

signoff's extraction of loop_core (`signoff extract`, summed by scripts/coupling.py), before and after:

| pair | before, fF | after, fF |
|---|---|---|
| N1 to N3 | 43.5 | 7.5 |
| CZ to N3 | 23.4 | 0.3 |
| N2 to VREFB | 40.1 | 1.2 |
| CX1 to CX2 | 40.1 | 1.1 |
| CZ to N1 | | 8.7 |
| N2 to VREFA | | 6.4 |
| CX1 to CZ | | 4.4 |
| N3 to everything | 85.5 | 19.8 |
| N1 to everything | 97.0 | 41.7 |

Both columns are one-off extractions with `signoff extract signoff/squaring_reciprocal.toml loop_core`, before on the four-row array of commit 3fc7a4a and after on the five-row array of commit 125e273. The last three pairs were not counted before. With emitter tracks that end at their last via but band lines at a fixed 0.48 um pitch (commit 69392b7), CZ to N1 was 21.0 fF, N2 to VREFA 14.4 fF and CX1 to CZ 13.5 fF, and two margins with the extracted array fell under 60 degrees (doc/squaring_reciprocal.md, Loop margins).

## The MOS mirror pair

The sg13_hv devices are drawn by our own generator (crates/panloop/src/mirror_pair.rs) from the kit's layout rules. A pair holds two devices with a common gate and source. Their fingers are grouped in pairs that share a drain column, and the pairs are placed ABBA, so both devices have the same centroid. A dummy gate at each end of the row is tied to the source and sits on an extension of the same Activ, so the outer fingers see the same poly and diffusion as the inner ones. Drain, source and gate each have one Metal2 track, with the source track between the two drain tracks. The body tie runs along the row under the tracks (p+ to VSS for nmos, n+ in the same NWell to VDD for pmos), and ThickGateOx covers the whole pair.

| cell | devices | size | area | run |
|---|---|---|---|---|
| mirror_pair | 2 x sg13_hv_nmos, 4 fingers of 2/1 um each | 14.78 um x 5.505 um | 81.4 um2 | CI run `signoff run signoff/squaring_reciprocal.toml`: drc, lvs with sizes, pex and lef |
| mirror_pair_pmos | 2 x sg13_hv_pmos, 4 fingers of 2/1 um each | 15.34 um x 5.785 um | 88.7 um2 | the same run |

Extraction of mirror_pair gives 0.06 fF between DA and DB, against 3.1 fF when the two drain tracks were neighbours.

A one-off `signoff run --only drc,lvs,lef` on five more pairs passed all three checks: nmos at 0.3/0.45 um, 0.55/0.6 um and 5/0.5 um a finger, and pmos at 0.3/0.4 um and 4/2 um, with 4 or 8 fingers a device. Those pairs are not kept as cells.

## Routing

Every row and the array are wired by one router (crates/panloop/src/router.rs). A row returns its outline and the terminals it exposes, each a Metal1 or Metal2 shape of one net with the y span its jog may use. The router then draws a vertical Metal2 jog from each terminal to a Metal3 track, one track a net and row, and one Metal4 spine a net that carries the pin.

- Tracks run over the row itself, 0.24 um wide at a 0.48 um pitch. Nets whose x spans do not overlap share a line. A track that finds no free line over the row goes to a band below it, and a row is refused if a terminal can reach no line, if two jogs come closer than M2.b, or if the row is wider than its band.
- The rows keep their own wiring on Metal1, so every Metal2, Metal3 and Metal4 shape of a row is the router's.
- loop_core places its emitter slots and band lines itself, as before, and hands its tracks to the router for the spines, the stretch to the spines, the minimum area, the Via3 taps and the metal. The built loop_core.gds, .spice, .lef and both wiring netlists are byte for byte those of the previous commit (d06bf3e), compared with `cmp` after `make`, so its XOR is empty.

Every row of the cell fits its tracks over itself, so no band is needed (band lines 0 in build/squaring_reciprocal/squaring_reciprocal.rows.txt).

## MOS rows

The sg13_hv devices are drawn by crates/panloop/src/mos_row.rs in rows of one kind, listed in blocks/squaring_reciprocal.toml under `[[layout.row]]`. A row is a sequence of islands, and an island holds devices of one finger width and length on shared diffusion. Its fingers are dealt as finger pairs in mirrored places about the island's centre, so matched devices are interdigitated, and each finger is turned to share a column with its neighbour. Where two neighbours share no net the diffusion breaks. A shorted dummy gate closes each end of the row, the body tie runs along its lower edge, and source columns on the body net run down to it on Metal1. The pmos row shares one NWell, and LSY, whose body is its source G2, has a row and an NWell of its own. Finger widths and lengths are those of the schematic, and every MOS device of the schematic is placed in exactly one row (refused otherwise when the description is read).

| cell | devices | size | area | tracks |
|---|---|---|---|---|
| sr_cascodes | CX1 with CX2, CZ, SN1 with SN3 | 23.12 um x 12.12 um | 280.2 um2 | 11 |
| sr_drivers | LS1 with LS3, FN2, BLS1, BLS3, BN2 and BP | 23.20 um x 6.12 um | 142.0 um2 | 9 |
| sr_bias | B0, R1 with FF, FS | 17.44 um x 6.12 um | 106.7 um2 | 5 |
| sr_pmos | P0, PST, PFB, BLSY; FO; TPA, TPB, TPF, TPN; TCF, TCN, TIP, TSFL, TSFH | 30.42 um x 6.66 um | 202.6 um2 | 14 |
| sr_level_shift | LSY in its own NWell | 7.06 um x 6.66 um | 47.0 um2 | 2 |
| sr_trim | TNA, TNB, TIN; TST; TNK, TCD, TSDL, TSDH | 13.88 um x 6.12 um | 84.9 um2 | 13 |
| sr_dac | TNR with TD5, TD4, TD3; TWR with TW5; TW4; TW3 | 42.27 um x 6.12 um | 258.7 um2 | 10 |
| sr_dac_low | TD2, TD1A, TD1B, TD0A to TD0D; TW2; TW1; TW0 | 19.09 um x 4.12 um | 78.7 um2 | 12 |

The rows take 1200.8 um2, against the 1164 um2 estimated before they were drawn. The 10 um fingers of CZ, SN1 and SN3 make sr_cascodes twice as tall as the others. The DAC with all its bits in one island was 65.4 um long, wider than the band, so bits 2 to 0 went to sr_dac_low. Their matching matters least, because a step error of one LSB only widens one step of the search. Dealing finger pairs, rather than single fingers, shortened sr_dac from 47.07 um to 42.27 um and sr_cascodes from 24.92 um to 23.12 um, because the bits then join on their common drain TDX.

## Resistor row

crates/panloop/src/resistor_row.rs draws the resistors as vertical segments side by side, joined in series on Metal1, with a dummy segment at each end of the row tied to the body tie. The rppd segments sit together and the rhigh segments beside them. Rt sits next to the PTAT core's five segments, because their ratio sets the trim's step.

| cell | segments | size | area | tracks |
|---|---|---|---|---|
| sr_resistors | rppd RT and RTC1 to RTC5 (one 0.5 um x 3.4 um segment each), RCX1 (3 x 3.15 um), RCX2 and RCY (6 x 3.1 um); rhigh RE (8 x 3.165 um); 2 dummies | 22.38 um x 5.66 um | 126.7 um2 | 15 |

Each segment carries two heads, so every segment beyond the first adds about 140 ohm for rppd and 320 ohm for rhigh at typical. LVS merges the segments and compares only the summed length, so the schematic describes each split resistor as its segments (`segments` in the block description), the block refuses a row that draws another count, and the benches simulate what is drawn. The segment lengths are chosen so that each resistor keeps the value of its former single body, heads included. The drawn values at typical, from the kit's sheet and end values (resistor_row.rs, `drawn_ohms`, with a hand check in its tests):

| resistor | one body | drawn segments | value, one body | value, drawn |
|---|---|---|---|---|
| RE | 0.5 um x 26 um | 8 x 3.165 um | 84.51 kohm | 84.55 kohm |
| RCX1 | 0.5 um x 10 um | 3 x 3.15 um | 5.22 kohm | 5.22 kohm |
| RCX2, RCY | 0.5 um x 20 um | 6 x 3.1 um | 10.30 kohm | 10.29 kohm |

A first try kept whole 3.4 um segments (RCX1 10.2 um, RCX2 and RCY 20.4 um, RE 8 x 3.25 um), which raised the compensation resistors by 7 % to 9 % and RE by 2.65 %. Every row still held on the schematic, but the least n2 margin with the extracted array fell from 68.0 to 64.1 degrees, and to 56.7 degrees with LSY's drawn NWell as a diode estimate (doc/squaring_reciprocal.md, The G2 node and CFY). The lengths above restore the values, and CFY went from 3 x 3 um to 4 x 4 um.

## Compensation capacitors

crates/panloop/src/mim.rs draws each cap_cmim as its MIM plate of exactly w x l on Metal5, with TopMetal1 over it through Vmim. Plates on the same bottom net share one Metal5 piece, so CCX1, CCX2 and CCY sit on one VSS plate. The plates are packed in rows no wider than the band, every order of the five tried, and the lowest kept. The cell draws nothing below Metal5, so it can lie over the array and the rows, which use nothing above Metal4.

| cell | capacitors | size | MIM area |
|---|---|---|---|
| sr_mim | CB 16 x 16, CCX1 20 x 20, CCX2 22 x 22, CCY 20 x 20, CFY 4 x 4 um | 44.80 um x 41.80 um | 1556 um2 |

## The planned stack

scripts/floorplan.py reads the LEF size of each built cell and places the rows over loop_core within its width, 1 um apart, and 2.2 um apart where two NWells of different nets face each other (NBL.d, sr_pmos on VDD and sr_level_shift on G2). sr_cascodes and sr_drivers sit side by side next to the array, so the loop nodes and the three feedback drains keep short spines. Every other row takes the lowest place where it fits (bottom-left placement, the best of three sorted orders and 2000 shuffles from a fixed seed). A row's height includes its band lines at 0.48 um each, and there are none. The MIM cell is centred over the stack and must fit inside it. `make floorplan` prints the table and draws the pictures below.

| cell | x, um | y, um | width, um | height, um | area, um2 |
|---|---|---|---|---|---|
| loop_core | 0.00 | 0.00 | 56.00 | 31.55 | 1766.8 |
| sr_cascodes | 0.00 | 32.55 | 23.12 | 12.12 | 280.2 |
| sr_drivers | 24.12 | 32.55 | 23.20 | 6.12 | 142.0 |
| sr_level_shift | 48.32 | 32.55 | 7.06 | 6.66 | 47.0 |
| sr_pmos | 24.12 | 41.41 | 30.42 | 6.66 | 202.6 |
| sr_resistors | 0.00 | 45.67 | 22.38 | 5.66 | 126.7 |
| sr_bias | 23.38 | 49.07 | 17.44 | 6.12 | 106.7 |
| sr_dac_low | 0.00 | 52.33 | 19.09 | 4.12 | 78.7 |
| sr_trim | 41.82 | 49.07 | 13.88 | 6.12 | 84.9 |
| sr_dac | 0.00 | 57.45 | 42.27 | 6.12 | 258.7 |

The stack is 56.00 um x 63.57 um, 3559.9 um2. That leaves 440 um2 against the 4000 um2 row and misses the 2500 um2 stretch row by 1060 um2. The cells themselves take 3094.3 um2, so 466 um2 of the stack is gaps and unused corners. The planned stack as one GDS (build/floorplan/stack.gds, the cells placed unrouted, the MIM cell over them) passed the kit's DRC deck in a one-off `signoff run --only drc` on 2026-12-23. A first trial with 1 um everywhere failed NBL.d once, between the two NWells, which gave the wider gap.

No lever of the plan was needed for the 4000 um2 row, so no sizing was changed for area. The stretch row cannot be met with a 6/2/18 loop at this pitch, because the array with its PTAT row alone takes 1767 um2.

The plan does not yet carry the wiring between the rows. Each row's own tracks run over it, but the nets that join rows need Metal4 spines across the rows, where each row test cell now has its own Metal4 pins. The whole cell, routed by the same router, is drawn in the next issue, and its area row is judged there.

![planned stack](floorplan/stack.png)

The stack, drawn by scripts/floorplan.py with scripts/layout_picture.py from build/floorplan/stack.gds, with the MIM cell over the array and the rows.

| row | picture |
|---|---|
| sr_cascodes | ![sr_cascodes](floorplan/sr_cascodes.png) |
| sr_drivers | ![sr_drivers](floorplan/sr_drivers.png) |
| sr_bias | ![sr_bias](floorplan/sr_bias.png) |
| sr_pmos | ![sr_pmos](floorplan/sr_pmos.png) |
| sr_level_shift | ![sr_level_shift](floorplan/sr_level_shift.png) |
| sr_trim | ![sr_trim](floorplan/sr_trim.png) |
| sr_dac | ![sr_dac](floorplan/sr_dac.png) |
| sr_dac_low | ![sr_dac_low](floorplan/sr_dac_low.png) |
| sr_resistors | ![sr_resistors](floorplan/sr_resistors.png) |
| sr_mim | ![sr_mim](floorplan/sr_mim.png) |

Each row is drawn from its built GDS by scripts/floorplan.py (`make floorplan`) with scripts/layout_picture.py.

