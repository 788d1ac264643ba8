* Test fixture of the squaring-reciprocal benches
* IX and IXB come from one sg13_hv_pmos mirror fed at FD, and IY from another fed at FDY.
* VMX, VMXB and VMY measure the pin currents. Each deck drives TRIM[5:0] and TRIMOFF itself.
* The mirrors are the datasheet's recommended input circuit and must never be better matched than it.

XMFD FD FD VDDF VDDF sg13_hv_pmos w=16u l=4u ng=4
XMFX FX FD VDDF VDDF sg13_hv_pmos w=16u l=4u ng=4
XMFXB FXB FD VDDF VDDF sg13_hv_pmos w=16u l=4u ng=4
XMFDY FDY FDY VDDF VDDF sg13_hv_pmos w=16u l=4u ng=4
XMFY FY FDY VDDF VDDF sg13_hv_pmos w=16u l=4u ng=4
VMX FX IX 0
VMXB FXB IXB 0
VMY FY IY 0

IB VDDF FB 10u
VMB FB IBIAS 0
VZ IZ 0 {vdd/2}
