* sr_dac written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_dac TNG TWR TDX TS5 TS4 TS3 VDD TRIM5 TRIM4 TRIM3 VSS
XMTNR TNG TNG TWR VSS sg13_hv_nmos w=16u l=1u ng=8
XMTD5 TDX TNG TS5 VSS sg13_hv_nmos w=16u l=1u ng=8
XMTD4 TDX TNG TS4 VSS sg13_hv_nmos w=8u l=1u ng=4
XMTD3 TDX TNG TS3 VSS sg13_hv_nmos w=4u l=1u ng=2
XMTWR TWR VDD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMTW5 TS5 TRIM5 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMTW4 TS4 TRIM4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMTW3 TS3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDUMMY_1 TWR TWR TWR VSS sg13_hv_nmos w=2u l=1u ng=1
XMDUMMY_2 TS3 TS3 TS3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
