* sr_dac_low written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_dac_low TDX TNG TS2 TM1A TS1 TM0A TM0B TM0C TS0 TRIM2 TRIM1 TRIM0 VSS
XMTD2 TDX TNG TS2 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD1A TDX TNG TM1A VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD1B TM1A TNG TS1 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0A TDX TNG TM0A VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0B TM0A TNG TM0B VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0C TM0B TNG TM0C VSS sg13_hv_nmos w=2u l=1u ng=1
XMTD0D TM0C TNG TS0 VSS sg13_hv_nmos w=2u l=1u ng=1
XMTW2 TS2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMTW1 TS1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=0.54u ng=1
XMTW0 TS0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=1.08u ng=1
XMDUMMY_1 TS2 TS2 TS2 VSS sg13_hv_nmos w=2u l=1u ng=1
XMDUMMY_2 TS0 TS0 TS0 VSS sg13_hv_nmos w=0.3u l=1.08u ng=1
.ends
