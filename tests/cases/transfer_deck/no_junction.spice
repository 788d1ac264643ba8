* pair: resistors only
.subckt pair OUT IN VSS
XR1 IN MID VSS rppd w=0.5u l=3.4u
XR2 MID OUT VSS rppd w=0.5u l=3.4u
.ends
