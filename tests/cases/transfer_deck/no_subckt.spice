* units without their subcircuit
XQA_1 OUT IN MID VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA_2 OUT IN MID VSS npn13G2 Nx=1 le=0.9u we=0.07u
