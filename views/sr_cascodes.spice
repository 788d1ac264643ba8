* sr_cascodes written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_cascodes IX VCAS CX1 IXB CX2 IZ CZ N1 G1 N3 G3 VSS
XMCX1 IX VCAS CX1 VSS sg13_hv_nmos w=8u l=0.5u ng=2
XMCX2 IXB VCAS CX2 VSS sg13_hv_nmos w=8u l=0.5u ng=2
XMCZ IZ VCAS CZ VSS sg13_hv_nmos w=40u l=0.5u ng=4
XMSN1 N1 G1 VSS VSS sg13_hv_nmos w=60u l=1u ng=6
XMSN3 N3 G3 VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMDUMMY_1 CX1 CX1 CX1 VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
.ends
