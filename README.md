# panloop

panloop is a Rust library of matched-device layout primitives for IHP SG13G2 and a compiler that turns translinear-loop and KCL equations into compact npn13G2 blocks. Each block is delivered as a SPICE netlist, a GDS and a LEF. The method follows the MITE synthesis flow of the dissertation Synthesis of Translinear Analog Signal Processing Systems (chapters 1 and 2, appendix C).

## Fresh machine

```
bash .ci/run      # builds every layout and netlist, runs the tests, then signoff
make test         # the tests alone
```

`make` builds every layout and netlist into build/, `make test` runs the Rust tests, and `make views` copies the netlists and LEF into views/ after a deliberate change.

## Tools

| tool | used for |
|---|---|
| cargo and rustc (1.95) | the library and the `panloop` binary |
| the ihp-sg13g2 kit under $PDK_ROOT | the npn13G2 cell, read from sg13g2_pr.gds at build time |
| `signoff` | sign-off of every design: DRC, LVS, extraction, LEF, specification rows and faults |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Blocks

| block | description | state |
|---|---|---|
| loop_core | the four junctions of the squaring-reciprocal loop (Qz, Qx1, Qy, Qx2 at 18, 6, 2 and 6 units) in one common-centroid array with dummy columns, inside a p+ guard ring | drc, lvs, pex and lef pass in signoff |
| squaring_reciprocal | Iz = Ix^2 / Iy, the whole cell | not drawn yet |

A block is described in blocks/NAME.toml and built by `panloop block blocks/NAME.toml --out build/NAME`. The floorplan is in doc/floorplan.md and the review table in doc/design_review.rst.
