* mismatch: trim code searched at Ix = 5 uA, Iy = 10 uA, Iz at Ix = Iy = 10 uA, then the grid at -40 C, 125 C and 27 C
.include benches/squaring_reciprocal/fixture.inc

VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal
VSS VSS 0 0

* TRIM CODE
* VFk holds bit k of the last solved code and VNk that of the next. Over WALK 0 to 1 the bits that
* turn on rise first and those that turn off fall after, so the DAC passes through the union of the
* two codes and never through a state with neither
VF0 F0 0 0
VF1 F1 0 0
VF2 F2 0 0
VF3 F3 0 0
VF4 F4 0 0
VF5 F5 0 1
VN0 N0 0 0
VN1 N1 0 0
VN2 N2 0 0
VN3 N3 0 0
VN4 N4 0 0
VN5 N5 0 1
.func make(w) {min(max(2 * w, 0), 1)}
.func break(w) {min(max(2 * w - 1, 0), 1)}
.func bit(f, n, w) {{vdd} * (f * (1 - break(w) * (1 - n)) + n * (1 - f) * make(w))}
BT0 TRIM0 0 V = bit(v(f0), v(n0), v(walk))
BT1 TRIM1 0 V = bit(v(f1), v(n1), v(walk))
BT2 TRIM2 0 V = bit(v(f2), v(n2), v(walk))
BT3 TRIM3 0 V = bit(v(f3), v(n3), v(walk))
BT4 TRIM4 0 V = bit(v(f4), v(n4), v(walk))
BT5 TRIM5 0 V = bit(v(f5), v(n5), v(walk))
VTOFF TRIMOFF 0 0

* INPUTS
* WALK moves the code at 10/10 uA over 0 to 1, then Ix to 5 uA over 1 to 2; GRID walks the transfer
* grid from 10/10 uA as the transfer bench does, so each sweep starts where an operating point converges
VWALK WALK 0 0
VGRID GRID 0 0
VMD FD FDM 0
BIX FDM 0 I = pwl(v(walk), 0,0, 1,0, 2,-5u) + pwl(v(grid), 0,10u, 1,20u, 2,20u, 3,10u, 4,5u, 5,5u, 6,2u, 7,2u, 8,2u, 9,5u, 10,10u, 11,20u, 12,20u, 13,10u, 14,5u, 15,2u)
VMDY FDY FDYM 0
BIY FDYM 0 I = pwl(v(grid), 0,10u, 1,10u, 2,5u, 3,5u, 4,5u, 5,10u, 6,10u, 7,5u, 8,2u, 9,2u, 10,2u, 11,2u, 12,20u, 13,20u, 14,20u, 15,20u)

.control
set wr_singlescale
set wr_vecnames
let rounds = 10
let step = 0.0112 $ designed, ln 6 / 160
set code = 32
set next = 32
set low = -1
set low_miss = 0
set high = 64
set high_miss = 0
set done = 0
set settled = 0
set round = 0
set untrimmed = 0

* SEARCH
* Iz rises with the code, so the search keeps the highest code below target and the lowest above;
* it steps by the designed step until both exist, then by the secant between them, and ends when
* they are neighbours. low = -1 and high = 64 stand for no code yet, so a sample whose target lies
* past code 0 or 63 ends unsettled and leaves no figure
while $done = 0
  let c = $next
  let b5 = floor(c / 32)
  let b4 = floor(c / 16) - 2 * floor(c / 32)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b0 = c - 2 * floor(c / 2)
  alter vn0 dc = $&b0
  alter vn1 dc = $&b1
  alter vn2 dc = $&b2
  alter vn3 dc = $&b3
  alter vn4 dc = $&b4
  alter vn5 dc = $&b5
  dc VWALK 0 2 0.02
  let iz = -i(vz)
  let last = length(iz) - 1
  let ix_set = i(vmd)
  let iy_set = i(vmdy)
  let miss = ln(iz[last] * iy_set[last] / ix_set[last]^2)
  if $round = 0
    let untrimmed = iz[50]
    set untrimmed = "$&untrimmed"
  end
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  alter vf4 dc = $&b4
  alter vf5 dc = $&b5
  set code = $next
  echo "round $round code $code miss $&miss"
  if miss < 0
    set low = $code
    set low_miss = "$&miss"
  else
    set high = $code
    set high_miss = "$&miss"
  end
  let gap = $high - $low
  if gap = 1
    set done = 1
    if $low >= 0
      if $high <= 63
        set settled = 1
      end
    end
  end
  let wanted = $code - floor(miss / step + 0.5)
  if $low >= 0
    if $high <= 63
      let wanted = $low + floor(-$low_miss * gap / ($high_miss - $low_miss) + 0.5)
    end
  end
  let wanted = min(max(wanted, $low + 1), $high - 1)
  set next = "$&wanted"
  let round = $round + 1
  set round = "$&round"
  if $round >= rounds
    set done = 1
  end
  if $low = 63
    set done = 1
  end
  if $high = 0
    set done = 1
  end
end
set best = $low
set best_miss = $low_miss
if $low < 0
  set best = $high
  set best_miss = $high_miss
end
if $settled = 1
  if abs($high_miss) < abs($low_miss)
    set best = $high
    set best_miss = $high_miss
  end
end
echo "trim search: code $best, ln miss $best_miss after $round rounds"

* TRIMMED AT 10/10 uA
let c = $best
let b5 = floor(c / 32)
let b4 = floor(c / 16) - 2 * floor(c / 32)
let b3 = floor(c / 8) - 2 * floor(c / 16)
let b2 = floor(c / 4) - 2 * floor(c / 8)
let b1 = floor(c / 2) - 2 * floor(c / 4)
let b0 = c - 2 * floor(c / 2)
alter vn0 dc = $&b0
alter vn1 dc = $&b1
alter vn2 dc = $&b2
alter vn3 dc = $&b3
alter vn4 dc = $&b4
alter vn5 dc = $&b5
dc VWALK 0 1 0.02
let iz = -i(vz)
let ix_set = i(vmd)
let iy_set = i(vmdy)
let last = length(iz) - 1
let iz_trimmed = iz[last]
let iz_ideal = ix_set[last]^2 / iy_set[last]
echo "code miss step settled iz_untrimmed iz_trimmed iz_ideal" > mismatch_search.dat
echo "$best $best_miss $&step $settled $untrimmed $&iz_trimmed $&iz_ideal" >> mismatch_search.dat
alter vf0 dc = $&b0
alter vf1 dc = $&b1
alter vf2 dc = $&b2
alter vf3 dc = $&b3
alter vf4 dc = $&b4
alter vf5 dc = $&b5

* TRIMMED SAMPLE AT -40 C, 125 C AND 27 C
* the 27 C grid holds the search point, against which the source's and the cell's drift are taken
* a grid step of 0.05 lost convergence at -40 C in one sample of 200, so the walks take 0.025
option temp = -40
dc VGRID 0 15 0.025
let i_z = -i(vz)
let i_set = i(vmd)
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_yset = i(vmdy)
wrdata mismatch_cold.dat v(grid) i_set i_yset i_x i_xb i_y i_z
option temp = 125
dc VGRID 0 15 0.025
let i_z = -i(vz)
let i_set = i(vmd)
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_yset = i(vmdy)
wrdata mismatch_hot.dat v(grid) i_set i_yset i_x i_xb i_y i_z
option temp = 27
dc VGRID 0 15 0.025
let i_z = -i(vz)
let i_set = i(vmd)
let i_x = i(vmx)
let i_xb = i(vmxb)
let i_y = i(vmy)
let i_yset = i(vmdy)
wrdata mismatch_room.dat v(grid) i_set i_yset i_x i_xb i_y i_z
.endc
.end
