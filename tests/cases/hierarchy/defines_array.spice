* squaring_reciprocal that carries its own copy of loop_core
.subckt loop_core CZ CX1 CY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
XQZ_1 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends
.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XARRAY CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS loop_core
.ends
