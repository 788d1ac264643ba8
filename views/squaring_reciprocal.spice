* squaring_reciprocal written by panloop from blocks/squaring_reciprocal.toml
.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XARRAY CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS loop_core
XMCZ IZ VCAS CZ VSS sg13_hv_nmos w=40u l=0.5u ng=4
XMCX1 IX VCAS CX1 VSS sg13_hv_nmos w=8u l=0.5u ng=2
XMCX2 IXB VCAS CX2 VSS sg13_hv_nmos w=8u l=0.5u ng=2
XMSN1 N1 G1 VSS VSS sg13_hv_nmos w=60u l=1u ng=6
XMLS1 VDD IX G1 VSS sg13_hv_nmos w=2u l=2u ng=1
XMBLS1 G1 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMSN3 N3 G3 VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMLS3 VDD IXB G3 VSS sg13_hv_nmos w=2u l=2u ng=1
XMBLS3 G3 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMLSY VSS IY G2 G2 sg13_hv_pmos w=8u l=1u ng=2
XMBLSY G2 VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMFN2 VDD G2 N2 VSS sg13_hv_nmos w=4u l=1u ng=1
XMBN2 N2 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMBP VBP IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMPST VCAS VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMR1 VCAS VCAS BREF VSS sg13_hv_nmos w=2u l=1u ng=1
XMPFB XF VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMFF XF VCAS VREFA VSS sg13_hv_nmos w=2u l=1u ng=1
XMFO VREFA XF VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMFS VREFA IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMTNA TGATE TGATE TBASE VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTNB TPG TGATE TCOL VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTPA TGATE TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTPB TPG TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTST TPG IBIAS TBASE VSS sg13_hv_nmos w=2u l=1u ng=1
XMTPF TFS TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTCF TFD VREFA TFS VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTPN TNS TPG VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMTCN TNC VREFA TNS VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTNK TNC TNC TNG VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTNR TNG TNG TWR VSS sg13_hv_nmos w=16u l=1u ng=8
XMTWR TWR VDD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMTCD TDD TNC TDX VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTIP TON TRIMOFF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTIN TON TRIMOFF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTSFL VREFB TRIMOFF TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSFH VREFA TON TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSDL VREFB TON TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTSDH VREFA TRIMOFF TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTD5 TDX TNG TS5 VSS sg13_hv_nmos w=16u l=1u ng=8
XMTW5 TS5 TRIM5 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMTD4 TDX TNG TS4 VSS sg13_hv_nmos w=8u l=1u ng=4
XMTW4 TS4 TRIM4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMTD3 TDX TNG TS3 VSS sg13_hv_nmos w=4u l=1u ng=2
XMTW3 TS3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMTD2 TDX TNG TS2 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTW2 TS2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMTD1A TDX TNG TM1A VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD1B TM1A TNG TS1 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTW1 TS1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=0.54u ng=1
XMTD0A TDX TNG TM0A VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0B TM0A TNG TM0B VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0C TM0B TNG TM0C VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0D TM0C TNG TS0 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTW0 TS0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=1.08u ng=1
XRE_1 EREF RE_1 VSS rhigh w=0.5u l=3.165u
XRE_2 RE_1 RE_2 VSS rhigh w=0.5u l=3.165u
XRE_3 RE_2 RE_3 VSS rhigh w=0.5u l=3.165u
XRE_4 RE_3 RE_4 VSS rhigh w=0.5u l=3.165u
XRE_5 RE_4 RE_5 VSS rhigh w=0.5u l=3.165u
XRE_6 RE_5 RE_6 VSS rhigh w=0.5u l=3.165u
XRE_7 RE_6 RE_7 VSS rhigh w=0.5u l=3.165u
XRE_8 RE_7 VSS VSS rhigh w=0.5u l=3.165u
XRCX1_1 IX RCX1_1 VSS rppd w=0.5u l=3.15u
XRCX1_2 RCX1_1 RCX1_2 VSS rppd w=0.5u l=3.15u
XRCX1_3 RCX1_2 CCX1 VSS rppd w=0.5u l=3.15u
XRCX2_1 IXB RCX2_1 VSS rppd w=0.5u l=3.1u
XRCX2_2 RCX2_1 RCX2_2 VSS rppd w=0.5u l=3.1u
XRCX2_3 RCX2_2 RCX2_3 VSS rppd w=0.5u l=3.1u
XRCX2_4 RCX2_3 RCX2_4 VSS rppd w=0.5u l=3.1u
XRCX2_5 RCX2_4 RCX2_5 VSS rppd w=0.5u l=3.1u
XRCX2_6 RCX2_5 CCX2 VSS rppd w=0.5u l=3.1u
XRCY_1 IY RCY_1 VSS rppd w=0.5u l=3.1u
XRCY_2 RCY_1 RCY_2 VSS rppd w=0.5u l=3.1u
XRCY_3 RCY_2 RCY_3 VSS rppd w=0.5u l=3.1u
XRCY_4 RCY_3 RCY_4 VSS rppd w=0.5u l=3.1u
XRCY_5 RCY_4 RCY_5 VSS rppd w=0.5u l=3.1u
XRCY_6 RCY_5 CCY VSS rppd w=0.5u l=3.1u
XRT VREFA VREFB VSS rppd w=0.5u l=3.4u
XRTC1 TEMIT TR1 VSS rppd w=0.5u l=3.4u
XRTC2 TR1 TR2 VSS rppd w=0.5u l=3.4u
XRTC3 TR2 TR3 VSS rppd w=0.5u l=3.4u
XRTC4 TR3 TR4 VSS rppd w=0.5u l=3.4u
XRTC5 TR4 VSS VSS rppd w=0.5u l=3.4u
XCB VDD XF cap_cmim w=16u l=16u
XCCX1 CCX1 VSS cap_cmim w=20u l=20u
XCCX2 CCX2 VSS cap_cmim w=22u l=22u
XCCY CCY VSS cap_cmim w=20u l=20u
XCFY IY G2 cap_cmim w=4u l=4u
.ends
