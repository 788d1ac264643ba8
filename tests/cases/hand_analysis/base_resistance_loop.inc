* base_resistance_loop: one unit a junction, for forced_loop.inc
* Qy runs at a high current a unit, so its base current through RB is large against the tolerance.

XQZ_1 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_1 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQY_1 CY N2 N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_1 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
