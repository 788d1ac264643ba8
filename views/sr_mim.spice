* sr_mim written by panloop from blocks/squaring_reciprocal.toml
.subckt sr_mim VDD XF CCX1 VSS CCX2 CCY IY G2
XCB VDD XF cap_cmim w=16u l=16u
XCCX1 CCX1 VSS cap_cmim w=20u l=20u
XCCX2 CCX2 VSS cap_cmim w=22u l=22u
XCCY CCY VSS cap_cmim w=20u l=20u
XCFY IY G2 cap_cmim w=4u l=4u
.ends
