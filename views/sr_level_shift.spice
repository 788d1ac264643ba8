* sr_level_shift written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_level_shift VSS IY G2
XMLSY VSS IY G2 G2 sg13_hv_pmos w=8u l=1u ng=2
XMDUMMY_1 G2 G2 G2 G2 sg13_hv_pmos w=4u l=1u ng=1
XMDUMMY_2 G2 G2 G2 G2 sg13_hv_pmos w=4u l=1u ng=1
.ends
