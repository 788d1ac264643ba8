# panloop

panloop is a Rust library of matched-device layout primitives for IHP SG13G2 and a compiler that turns translinear-loop and KCL equations into compact npn13G2 blocks. Each block is delivered as a SPICE netlist, a GDS and a LEF. The method follows the MITE synthesis flow of the dissertation Synthesis of Translinear Analog Signal Processing Systems (chapters 1 and 2, appendix C).

![loop_core, the junction array of the squaring-reciprocal cell (drawn by scripts/layout_picture.py)](doc/loop_core.png)

## Fresh machine

```
bash .ci/run      # builds every layout and netlist, runs the tests, then signoff
make test         # the tests alone
```

`make` builds every layout and netlist into build/, and `make test` builds them and runs every test. The make targets, the primitive checker and the scripts are described in doc/usage.md.

## Tools

| tool | used for |
|---|---|
| cargo and rustc (1.95) | the library and the `panloop` binary |
| python3 (3.11) with the klayout module (0.30) | the primitive checker, the bench measurements (benches/squaring_reciprocal/measure.py) and their tests |
| numpy, spicelib (1.6.4) and matplotlib | the scripts under scripts/ (hand-analysis comparison, loop margins, trim characterisation and its plot); `make` installs what the system python3 lacks into a venv, build/venv, on top of its site packages |
| ngspice | the benches under benches/, as `signoff` runs them, and the scripts under scripts/ |
| the ihp-sg13g2 kit under $PDK_ROOT | the npn13G2 cell, read from sg13g2_pr.gds at build time |
| `signoff` | sign-off of every design: DRC, LVS, extraction, LEF, specification rows and faults |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Blocks

| block | description | state |
|---|---|---|
| loop_core | every npn13G2 of the squaring-reciprocal cell in one array inside a p+ guard ring: the four loop junctions (Qz, Qx1, Qy, Qx2 at 18, 6, 2 and 6 units) in four rows, and the trim's 1:6 PTAT core (TA, TB) with the reference stack's REF in a fifth row, each its own common-centroid group with dummy columns | drc, lvs, pex and lef pass in signoff |
| mirror_pair | two matched sg13_hv_nmos devices (2 um x 1 um fingers, 4 fingers each) interdigitated ABBA with a shared source and a dummy gate at each end | drc, lvs, pex and lef pass in signoff |
| mirror_pair_pmos | the sg13_hv_pmos twin of mirror_pair, in its own n-well | drc, lvs, pex and lef pass in signoff |
| squaring_reciprocal rows | the cell's devices other than its HBTs as ten test cells: eight sg13_hv MOS rows (sr_cascodes, sr_drivers, sr_bias, sr_pmos, sr_level_shift, sr_trim, sr_dac, sr_dac_low), the rppd and rhigh row sr_resistors and the cap_cmim cell sr_mim, each routed by the router to Metal4 pins (doc/floorplan.md) | drc, lvs, pex and lef pass in signoff; the planned stack is 3560 um2 |
| squaring_reciprocal | Iz = Ix^2 / Iy, the whole cell at transistor level with its 6-bit gain trim and a trim-off pin (doc/squaring_reciprocal.md) | rows drawn, not yet assembled; its benches meet every row except area at the five corners on the schematic, the mismatch rows included, with every input fed from a real pmos mirror, and the schematic fails the 1.2 V VCE rule during power-up |

The datasheet of the squaring-reciprocal cell is doc/squaring_reciprocal.md, its floorplan doc/floorplan.md and the review table doc/design_review.rst.
