* transfer: Iz over Ix, Iy in {2, 5, 10, 20} uA, reached by a dc walk from 10 uA
* written by python3 benches/squaring_reciprocal/transfer_deck.py --write from views/squaring_reciprocal.spice; edit the script, not this deck
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

* a plain operating point fails at some grid points with self-heating on, so the sweep
* of WALK visits all 16 in one continuation, one input at a time
VWALK WALK 0 0
BIX FD 0 I = pwl(v(walk), 0,10u, 1,20u, 2,20u, 3,10u, 4,5u, 5,5u, 6,2u, 7,2u, 8,2u, 9,5u, 10,10u, 11,20u, 12,20u, 13,10u, 14,5u, 15,2u)
BIY FDY 0 I = pwl(v(walk), 0,10u, 1,10u, 2,5u, 3,5u, 4,5u, 5,10u, 6,10u, 7,5u, 8,2u, 9,2u, 10,2u, 11,2u, 12,20u, 13,20u, 14,20u, 15,20u)

* TRIM[5:0] at the mid code
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 {vdd}
VTOFF TRIMOFF 0 0

.control
dc VWALK 0 15 0.05
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_z = -i(vz)
let vce_z = v(xdut.cz) - v(xdut.n1)
let vce_x1 = v(xdut.cx1) - v(xdut.n1)
let vce_y = v(iy) - v(xdut.n3)
let vce_x2 = v(xdut.cx2) - v(xdut.n3)
let vce_ta = v(xdut.tbase) - v(vss)
let vce_ref = v(xdut.bref) - v(xdut.eref)
let vce_tb = v(xdut.tcol) - v(xdut.temit)
let ix_pin_min = vecmin(v(ix))
let ix_pin_max = vecmax(v(ix))
let ixb_pin_max = vecmax(v(ixb))
let iy_pin_max = vecmax(v(iy))
let ix_room_v = vecmin(v(vdd) - v(ix))
let ixb_room_v = vecmin(v(vdd) - v(ixb))
let iy_room_v = vecmin(v(vdd) - v(iy))
print ix_pin_min ix_pin_max ixb_pin_max iy_pin_max ix_room_v ixb_room_v iy_room_v
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(walk) i_x i_xb i_y i_z vce_z vce_x1 vce_y vce_x2 vce_ta vce_ref vce_tb
.endc
.end
