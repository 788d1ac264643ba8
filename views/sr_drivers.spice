* sr_drivers written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_drivers VDD IX G1 IXB G3 G2 N2 IBIAS VBP VSS
XMLS1 VDD IX G1 VSS sg13_hv_nmos w=2u l=2u ng=1
XMLS3 VDD IXB G3 VSS sg13_hv_nmos w=2u l=2u ng=1
XMFN2 VDD G2 N2 VSS sg13_hv_nmos w=4u l=1u ng=1
XMBLS1 G1 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMBLS3 G3 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMBN2 N2 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMBP VBP IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMDUMMY_1 G1 G1 G1 VSS sg13_hv_nmos w=2u l=2u ng=1
XMDUMMY_2 VBP VBP VBP VSS sg13_hv_nmos w=2u l=2u ng=1
.ends
