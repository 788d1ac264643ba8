* pair whose loop_core instance leaves out VSS
.subckt pair OUT IN VSS
XARRAY OUT IN MID loop_core
.ends
