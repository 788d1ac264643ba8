* sr_resistors written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_resistors VREFA VREFB TEMIT TR1 TR2 TR3 TR4 IX CCX1 IXB CCX2 IY CCY EREF VSS
XRT VREFA VREFB VSS rppd w=0.5u l=3.4u
XRTC1 TEMIT TR1 VSS rppd w=0.5u l=3.4u
XRTC2 TR1 TR2 VSS rppd w=0.5u l=3.4u
XRTC3 TR2 TR3 VSS rppd w=0.5u l=3.4u
XRTC4 TR3 TR4 VSS rppd w=0.5u l=3.4u
XRTC5 TR4 VSS VSS rppd w=0.5u l=3.4u
XRCX1 IX CCX1 VSS rppd w=0.5u l=9.45u
XRCX2 IXB CCX2 VSS rppd w=0.5u l=18.6u
XRCY IY CCY VSS rppd w=0.5u l=18.6u
XRE EREF VSS VSS rhigh w=0.5u l=25.32u
XRDUMMY_1 VSS VSS VSS rppd w=0.5u l=3.4u
XRDUMMY_2 VSS VSS VSS rhigh w=0.5u l=3.165u
.ends
