* pair: the second unit of junction A has its emitter on another net
.subckt pair OUT IN VSS
XQA_1 OUT IN MID VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA_2 OUT IN VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XR1 IN MID VSS rppd w=0.5u l=3.4u
.ends
