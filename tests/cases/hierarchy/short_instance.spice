* squaring_reciprocal whose loop_core instance leaves out VSS
.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XARRAY CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF loop_core
.ends
