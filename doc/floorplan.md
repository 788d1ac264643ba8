# Floorplan of the squaring-reciprocal cell

The cell is planned as one npn13G2 array in a guard ring, with the MOS rows and resistors beside it and the compensation MIM over the array. The area row of the specification is 4000 um2, with a stretch row of 2500 um2.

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

## The whole cell

Only the array is drawn so far. The other lines are estimates until they are drawn.

| block | area | basis |
|---|---|---|
| array with the PTAT row and ring | 1767 um2 | drawn, loop_core above |
| the schematic's 22 MOS devices other than the trim | 620 um2 | the plan's estimate from the mirror-pair generator's area a finger, 580 um2, less Qy's cascode (18 um2), plus LSY and BLSY (51 um2) and about 10 um2 for LSY's own NWell |
| the trim's 35 MOS devices and the buffer's second FS finger | 544 um2 | estimate, device by device in doc/squaring_reciprocal.md (Gain trim) |
| the trim core's 5 rppd segments with end dummies | 32 um2 | estimate, about 1 um x 4.6 um a segment |
| other resistors (Rt, RE, the three compensation resistors) | 200 um2 | budget |
| routing between blocks | 700 um2 | budget |
| compensation, 1549 um2 of MIM | 0 um2 | placed over the array and MOS rows |
| total | 3863 um2 | |

The total leaves 137 um2 against the 4000 um2 row. The trim's own MOS devices and resistor come to about 575 um2 with the trim-off switches and inverter, against the 500 um2 the plan gives them. The DAC is drawn from 29 gates of 2/1 um (the reference diode and bits 5 to 2 in parallel, bits 1 and 0 stacked in series), where 63 unit devices would not fit. The 2500 um2 stretch row cannot be met with a 6/2/18 loop at this pitch, because the array with the PTAT row alone takes 1767 um2.
