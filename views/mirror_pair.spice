* mirror_pair written by panloop from blocks/mirror_pair.toml
.subckt mirror_pair DA DB G S VSS
XMA DA G S VSS sg13_hv_nmos w=8u l=1u ng=4
XMB DB G S VSS sg13_hv_nmos w=8u l=1u ng=4
XMDUMMY_1 S S S VSS sg13_hv_nmos w=2u l=1u ng=1
XMDUMMY_2 S S S VSS sg13_hv_nmos w=2u l=1u ng=1
.ends
