* supply: VDD current plus the IBIAS current at Ix = Iy = 10 uA, at trim codes 32, 0 and 63, and at code 63 with the trim off
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

IX FD 0 10u
IY FDY 0 10u

* TRIM[5:0] at the mid code
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 {vdd}
VTOFF TRIMOFF 0 0

* each op leaves its own plot, so the earlier figures are fetched from theirs by name
.control
op
let iddq_code32_ua = 1e6 * (-i(vdd) + i(vmb))
let ibias_ua = 1e6 * i(vmb)
set plot_code32 = $curplot
* code 0
alter vt5 dc = 0
op
let iddq_code0_ua = 1e6 * (-i(vdd) + i(vmb))
set plot_code0 = $curplot
* code 63
alter vt0 dc = v(vdd)
alter vt1 dc = v(vdd)
alter vt2 dc = v(vdd)
alter vt3 dc = v(vdd)
alter vt4 dc = v(vdd)
alter vt5 dc = v(vdd)
op
let iddq_code63_ua = 1e6 * (-i(vdd) + i(vmb))
set plot_code63 = $curplot
* code 63, trim off
alter vtoff dc = v(vdd)
op
let iddq_off_ua = 1e6 * (-i(vdd) + i(vmb))
let iddq_code63_ua = {$plot_code63}.iddq_code63_ua
let iddq_code32_ua = {$plot_code32}.iddq_code32_ua
let ibias_ua = {$plot_code32}.ibias_ua
let iddq_code0_ua = {$plot_code0}.iddq_code0_ua
let iddq_ua = max(max(iddq_code0_ua, iddq_code32_ua), max(iddq_code63_ua, iddq_off_ua))
print iddq_ua iddq_code0_ua iddq_code32_ua iddq_code63_ua iddq_off_ua ibias_ua
.endc
.end
