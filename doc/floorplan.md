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

`loop_core` holds the four junctions at 6/2/18 units (Qz 18, Qx1 6, Qy 2, Qx2 6), 32 units in 4 rows of 8, with a dummy column at each row end. Each junction's units sit in pairs that are point-symmetric about the array centre, so every centroid lies on the centre. The 12/4/36 sizing would need 64 units and about 2500 um2 for the array alone, which leaves too little of the 4000 um2 row for the rest, so 6/2/18 is kept.

| item | size | area |
|---|---|---|
| 40 units at 5.3 um x 5.71 um | 54.0 um x 23.84 um over the outer tie rings | 1287 um2 |
| guard ring, 0.3 um gap and 0.5 um ring, pSD margin | 1.0 um on each side | 160 um2 |
| loop_core | 56.0 um x 25.84 um | 1447 um2 |

Routing of the array costs no area. Emitter nets run on Metal3 over the emitters, collector and base nets on Metal3 in the band between rows, and one Metal4 spine a net joins each net's tracks over the array and carries its pin.

## The whole cell

Only the loop array is drawn so far. The other lines are the plan's budget and stay estimates until they are drawn.

| block | area | basis |
|---|---|---|
| loop array with ring | 1447 um2 | drawn, loop_core above |
| PTAT units of the trim (1:8), as a fifth array row sharing dummies and ring | 308 um2 | estimate, one more row of 54.0 um x 5.71 um |
| MOS rows (cascodes, drivers, buffer, bias, DAC) | 1100 um2 | budget |
| resistors (Rt, PTAT resistor, reference stack) | 200 um2 | budget |
| routing between blocks | 700 um2 | budget |
| compensation, about 1.5 pF of MIM | 0 um2 | placed over the array and MOS rows (about 1000 um2 of MIM against 1755 um2 of array) |
| total | 3755 um2 | |

The total leaves 245 um2 against the 4000 um2 row. The 2500 um2 stretch row cannot be met with a 6/2/18 loop at this pitch, because the array with the PTAT row alone takes 1755 um2.
