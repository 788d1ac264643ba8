* squaring_reciprocal cut down with its units in the cell
.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XQZ_1 CZ VREFA N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX1_1 CX1 N2 N1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQY_1 IY N2 N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQX2_1 CX2 VREFB N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMCZ IZ VCAS CZ VSS sg13_hv_nmos w=40u l=0.5u ng=4
.ends
