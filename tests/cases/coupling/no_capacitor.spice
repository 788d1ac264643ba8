* devices and no wiring capacitance
.subckt no_capacitor C B E VSS
X0 C B E VSS npn13g2 nx=1
.ends no_capacitor
