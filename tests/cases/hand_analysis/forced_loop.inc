* forced_loop: ideal forcing of a four-junction loop, for the hand-analysis comparison
* Each input current enters its junction's collector, and a high-gain source moves one loop node
* until that collector sits at its own collector-base voltage, so the collector current equals the input.
* VREFA sits offset above VREFB, both stiff. The deck that includes this file sets the corner, the
* parameters ix, iy, offset, vcb_z, vcb_x1, vcb_y and vcb_x2, and includes the junctions.

VREFB VREFB 0 1.0
VOFFSET VREFA VREFB {offset}

IX1 0 CX1 {ix}
IY 0 CY {iy}
IX2 0 CX2 {ix}

* collector targets
VSETZ SZ VREFA {vcb_z}
VSETX1 SX1 N2 {vcb_x1}
VSETY SY N2 {vcb_y}
VSETX2 SX2 VREFB {vcb_x2}

EN1 N1 0 SX1 CX1 1e4
EN2 N2 0 CY SY 1e4
EN3 N3 0 SX2 CX2 1e4
VMZ SZ CZ 0
