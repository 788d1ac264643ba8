* pair: junction A of two units from the port OUT to the inner net MID, junction B of one unit from MID to VSS
.subckt pair OUT IN VSS
XQA_1 OUT IN MID VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA_2 OUT IN MID VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB_1 MID MID VSS VSS
+ npn13G2 Nx=1 le=0.9u we=0.07u
XR1 IN MID VSS rppd w=0.5u l=3.4u
.ends
