* step: Iz after steps of IX and IXB between each extreme and a point 10 % inside, Iy at 2 and 20 uA
* written by python3 benches/squaring_reciprocal/step_deck.py --write; edit the script, not this deck
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

* WALK indexes the input points below; its dc sweep gives the operating point at each of them,
* and in time it ramps slowly between extremes and jumps in 10 ns for each step
BIX FD 0 I = pwl(v(walk), 0,10u, 1,2u, 2,2.2u, 3,2u, 4,20u, 5,18u, 6,20u, 7,20u, 8,18u, 9,20u, 10,2u, 11,2.2u, 12,2u)
BIY FDY 0 I = pwl(v(walk), 0,10u, 1,2u, 2,2u, 3,2u, 4,2u, 5,2u, 6,2u, 7,20u, 8,20u, 9,20u, 10,20u, 11,20u, 12,20u)
VWALK WALK 0 dc 0 pwl(
+ 0u 0 10u 1 15u 1 15.01u 2 20.01u 2 20.02u 3 25.02u 3 35.02u 4 40.02u 4 40.03u 5
+ 45.03u 5 45.04u 6 50.04u 6 60.04u 7 65.04u 7 65.05u 8 70.05u 8 70.06u 9 75.06u 9 85.06u 10
+ 90.06u 10 90.07u 11 95.07u 11 95.08u 12 100.08u 12)

* TRIM[5:0] at the mid code
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 {vdd}
VTOFF TRIMOFF 0 0

.control
set wr_singlescale
set wr_vecnames
dc VWALK 0 12 0.05
let i_z = -i(vz)
wrdata step_dc.dat v(walk) i_z
tran 2n 100.08u
let i_z = -i(vz)
wrdata step_tran.dat v(walk) i_z
.endc
.end
