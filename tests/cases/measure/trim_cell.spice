* trim core of a test netlist with its units in loop_core
.subckt cell A B
XARRAY TCOL TBASE TEMIT VSS loop_core
XRTC1 TEMIT TR1 VSS rppd w=0.5u l=3.4u
XRTC2 TR1 TR2 VSS rppd w=0.5u l=3.4u
XRTC3 TR2 TR3 VSS rppd w=0.5u l=3.4u
XRTC4 TR3 TR4 VSS rppd w=0.5u l=3.4u
.ends
