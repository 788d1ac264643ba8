* early_loop: the cell's four junctions at 18, 6, 2 and 6 units, for forced_loop.inc
* written by python3 tests/cases/hand_analysis/early_loop.py --write; edit the script, not this file
* Collector-base voltages set apart bring out the forward Early term, and an offset between
* VREFA and VREFB brings out the reverse Early term.

* Qz, 18 units
XQZ_1 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_2 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_3 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_4 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_5 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_6 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_7 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_8 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_9 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_10 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_11 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_12 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_13 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_14 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_15 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_16 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_17 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_18 CZ VREFA N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
* Qx1, 6 units
XQX1_1 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_2 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_3 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_4 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_5 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_6 CX1 N2 N1 0 npn13G2 Nx=1 le=0.9u we=0.07u
* Qy, 2 units
XQY_1 CY N2 N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQY_2 CY N2 N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
* Qx2, 6 units
XQX2_1 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_2 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_3 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_4 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_5 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_6 CX2 VREFB N3 0 npn13G2 Nx=1 le=0.9u we=0.07u
