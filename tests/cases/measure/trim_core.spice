* trim core of a test netlist
.subckt cell A B
XQTB_1 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_2 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_3 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_4 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_5 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XQTB_6 TCOL TBASE TEMIT VSS npn13G2 Nx=1
XRTC1 TEMIT TR1 VSS rppd w=0.5u l=3.4u
XRTC2 TR1 TR2 VSS rppd w=0.5u l=3.4u
XRTC3 TR2 TR3 VSS rppd w=0.5u l=3.4u
XRTC4 TR3 TR4 VSS rppd w=0.5u l=3.4u
XRTC5 TR4 VSS VSS rppd w=0.5u l=3.4u
.ends
