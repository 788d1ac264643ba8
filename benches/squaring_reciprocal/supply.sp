* supply: VDD current plus the IBIAS current at Ix = Iy = 10 uA
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS squaring_reciprocal
VSS VSS 0 0

IX FD 0 10u
IY VDDF FY 10u

.control
op
let iddq_ua = 1e6 * (-i(vdd) + i(vmb))
let ibias_ua = 1e6 * i(vmb)
print iddq_ua ibias_ua
.endc
.end
