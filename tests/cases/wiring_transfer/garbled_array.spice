* a loop_core netlist cut short: its subcircuit never ends
.subckt loop_core CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
XQZ_1 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
