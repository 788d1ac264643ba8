* a loop_core netlist with the right ports whose unit names a model that no library holds
.subckt loop_core CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS
XQZ_1 CZ VREFA N1 VSS nokit_npn
.ends
