* loop_core of trim_cell.spice: the PTAT core's 1:3 units and a dummy
.subckt loop_core TCOL TBASE TEMIT VSS
XQTA_1 TBASE TBASE VSS VSS npn13G2 Nx=1
XQTB_1 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_2 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_3 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQDUMMY_1 VSS VSS VSS VSS npn13G2 Nx=1
.ends
