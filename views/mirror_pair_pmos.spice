* mirror_pair_pmos written by panloop from blocks/mirror_pair_pmos.toml
.subckt mirror_pair_pmos DA DB G S VDD
XMA DA G S VDD sg13_hv_pmos w=8u l=1u ng=4
XMB DB G S VDD sg13_hv_pmos w=8u l=1u ng=4
XMDUMMY_1 S S S VDD sg13_hv_pmos w=2u l=1u ng=1
XMDUMMY_2 S S S VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
