* squaring_reciprocal cut down: loop_core instantiated once, one MOS device on its collector
.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XARRAY CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS loop_core
XMCZ IZ VCAS CZ VSS sg13_hv_nmos w=40u l=0.5u ng=4
.ends
