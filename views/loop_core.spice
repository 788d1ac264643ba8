* loop_core written by panloop from blocks/loop_core.toml
.subckt loop_core CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
XQZ_1 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_2 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_3 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_4 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_5 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_6 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_7 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_8 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_9 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_10 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_11 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_12 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_13 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_14 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_15 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_16 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_17 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZ_18 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_1 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_2 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_3 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_4 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_5 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_6 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQY_1 IY N2 N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQY_2 IY N2 N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_1 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_2 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_3 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_4 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_5 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_6 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTA_1 TBASE TBASE VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQREF_1 BREF BREF EREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_1 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_2 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_3 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_4 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_5 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQTB_6 TCOL TBASE TEMIT VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_3 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_4 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_5 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_6 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_7 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_8 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_9 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQDUMMY_10 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends
