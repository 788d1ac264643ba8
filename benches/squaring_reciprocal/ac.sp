* ac: small signal of Iz over the IX pin current at Ix = Iy = 10 uA, IX and IXB driven together
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

IX FD 0 dc 10u ac 1u
IY FDY 0 10u

* TRIM[5:0] at the mid code
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 {vdd}
VTOFF TRIMOFF 0 0

.control
ac dec 50 1k 1g
let h = -i(vz) / i(vmx)
let h_mag = mag(h)
let h_db = db(h)
meas ac gain find h_mag at=1k
meas ac gain_db find h_db at=1k
let cutoff = gain_db - 3.0103
meas ac bandwidth when h_db = cutoff fall=1
let bandwidth_mhz = bandwidth / 1e6
print gain bandwidth_mhz
.endc
.end
