* sr_pmos written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_pmos VBP VCAS XF G2 VREFA TGATE TPG TFS TNS TFD TNC TON TRIMOFF VREFB VDD
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMPST VCAS VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMPFB XF VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMBLSY G2 VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMFO VREFA XF VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTPA TGATE TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTPB TPG TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTPF TFS TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTPN TNS TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTCF TFD VREFA TFS VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTCN TNC VREFA TNS VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTIP TON TRIMOFF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSFL VREFB TRIMOFF TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSFH VREFA TON TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMDUMMY_1 VBP VBP VBP VDD sg13_hv_pmos w=4u l=2u ng=1
XMDUMMY_2 VREFA VREFA VREFA VDD sg13_hv_pmos w=4u l=0.5u ng=1
.ends
