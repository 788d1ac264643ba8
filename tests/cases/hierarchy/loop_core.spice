* loop_core cut down: two Qz units, one of each other junction, the trim's units and a dummy
.subckt loop_core CZ CX1 CY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
XQZ_1 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_2 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_1 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQY_1 CY N2 N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_1 CX2 VREFB N3 VSS
+ npn13G2 Nx=1 le=0.9u we=0.07u
XQREF_1 BREF BREF EREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTA_1 TBASE TBASE VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_1 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends
