* pair with its junctions in loop_core, on the nets of two_junctions.spice
.subckt pair OUT IN VSS
XARRAY OUT IN MID VSS loop_core
XR1 IN MID VSS rppd w=0.5u l=3.4u
.ends
