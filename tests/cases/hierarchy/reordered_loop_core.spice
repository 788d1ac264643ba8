* loop_core with CX1 and CZ swapped on its .subckt line
.subckt loop_core CX1 CZ CY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
X0 CZ VREFA N1 VSS npn13g2 nx=1
.ends loop_core
