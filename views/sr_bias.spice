* sr_bias written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_bias IBIAS VCAS BREF XF VREFA VSS
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMR1 VCAS VCAS BREF VSS sg13_hv_nmos w=2u l=1u ng=1
XMFF XF VCAS VREFA VSS sg13_hv_nmos w=2u l=1u ng=1
XMFS VREFA IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
.ends
