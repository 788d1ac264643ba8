* sr_trim written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_trim TGATE TBASE TPG TCOL TON TRIMOFF IBIAS TNC TNG TDD TDX VREFB VREFA VSS
XMTNA TGATE TGATE TBASE VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTNB TPG TGATE TCOL VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTIN TON TRIMOFF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTST TPG IBIAS TBASE VSS sg13_hv_nmos w=2u l=1u ng=1
XMTNK TNC TNC TNG VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTCD TDD TNC TDX VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTSDL VREFB TON TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTSDH VREFA TRIMOFF TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMDUMMY_1 TBASE TBASE TBASE VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMDUMMY_2 VREFA VREFA VREFA VSS sg13_hv_nmos w=4u l=0.5u ng=1
.ends
