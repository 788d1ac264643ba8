* loop_core cut down as Magic extracts it: units numbered in drawing order, wiring capacitance
.subckt loop_core CZ CX1 CY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
X0 CZ VREFA N1 VSS npn13g2 nx=1
X1 CX2 VREFB N3 VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 TCOL TBASE TEMIT VSS npn13g2 nx=1
Cw0 CX1 CX2 4.0136e-14
Cw1 N1 VREFA 2.76077e-14
.ends loop_core
