* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=31310186 
.temp 27
.param vdd=3.3
.include cells.spice
XMFD FD FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2
XMFX FX FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2
XMFXB FXB FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2
VMX FX IX 0
VMXB FXB IXB 0
VMY FY IY 0
IB VDDF FB 10u
VMB FB IBIAS 0
VZ IZ 0 {vdd/2}
VDD VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS squaring_reciprocal
VSS VSS 0 0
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
VWALK WALK 0 0
VGRID GRID 0 0
VMD FD FDM 0
BIX FDM 0 I = pwl(v(walk), 0,0, 1,0, 2,-5u) + pwl(v(grid), 0,10u, 1,20u, 2,20u, 3,10u, 4,5u, 5,5u, 6,2u, 7,2u, 8,2u, 9,5u, 10,10u, 11,20u, 12,20u, 13,10u, 14,5u, 15,2u)
BIY VDDF FY I = pwl(v(grid), 0,10u, 1,10u, 2,5u, 3,5u, 4,5u, 5,10u, 6,10u, 7,5u, 8,2u, 9,2u, 10,2u, 11,2u, 12,20u, 13,20u, 14,20u, 15,20u)
.control
set wr_singlescale
set wr_vecnames
let rounds = 10
let step = 0.0112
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
let miss = ln(iz[last] * i(vmy)[last] / ix_set[last]^2)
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
set settled = 1
set done = 1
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
let last = length(iz) - 1
let iz_trimmed = iz[last]
let iz_ideal = ix_set[last]^2 / i(vmy)[last]
echo "code miss step settled iz_untrimmed iz_trimmed iz_ideal" > mismatch_search.dat
echo "$best $best_miss $&step $settled $untrimmed $&iz_trimmed $&iz_ideal" >> mismatch_search.dat
alter vf0 dc = $&b0
alter vf1 dc = $&b1
alter vf2 dc = $&b2
alter vf3 dc = $&b3
alter vf4 dc = $&b4
alter vf5 dc = $&b5
option temp = -40
dc VGRID 0 15 0.05
let i_z = -i(vz)
let i_set = i(vmd)
let i_y = i(vmy)
wrdata mismatch_cold.dat v(grid) i_set i_y i_z
option temp = 125
dc VGRID 0 15 0.05
let i_z = -i(vz)
let i_set = i(vmd)
let i_y = i(vmy)
wrdata mismatch_hot.dat v(grid) i_set i_y i_z
.endc
.param vdd=3.3
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
