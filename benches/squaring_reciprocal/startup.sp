* startup: Iz after a 1 us VDD ramp from all nodes at zero, at the mid trim code, at the lowest and with the trim off, Ix = Iy = 10 uA
.include benches/squaring_reciprocal/fixture.inc

* the fixture's supply ramps with VDD
VDD VDD 0 dc {vdd} pwl(0 0 1u {vdd})
VDDF VDDF 0 dc {vdd} pwl(0 0 1u {vdd})
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

IX FD 0 10u
IY FDY 0 10u

* TRIM[5:0] at the mid code, the high bit rising with VDD
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 dc {vdd} pwl(0 0 1u {vdd})
VTOFF TRIMOFF 0 dc 0 pwl(0 0 1u 0)
.csparam vdd_level = {vdd}

.control
set wr_singlescale
set wr_vecnames
op
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_z = -i(vz)
wrdata startup_op.dat i_x i_xb i_y i_z
tran 2n 30u uic
let i_z = -i(vz)
wrdata startup_tran.dat i_z

* LOWEST CODE
alter vt5 dc = 0
alter vt5 pwl = [ 0 0 1u 0 ]
op
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_z = -i(vz)
wrdata startup_low_op.dat i_x i_xb i_y i_z
tran 2n 30u uic
let i_z = -i(vz)
wrdata startup_low_tran.dat i_z

* TRIM OFF, mid code, TRIMOFF and the high bit rising with VDD
alter vt5 dc = vdd_level
alter vt5 pwl = [ 0 0 1u $&vdd_level ]
alter vtoff dc = vdd_level
alter vtoff pwl = [ 0 0 1u $&vdd_level ]
op
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_z = -i(vz)
wrdata startup_off_op.dat i_x i_xb i_y i_z
tran 2n 30u uic
let i_z = -i(vz)
wrdata startup_off_tran.dat i_z
.endc
.end
