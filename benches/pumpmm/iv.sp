* Pump currents for one seed
.include header.spice
.include cells_mm.spice
vdd  vdd 0 {vdd}
xbi  vdd 0 nb pb bias

* logic levels through kit buffers
vhi  ahi 0 {vdd}
vlo  alo 0 0
xbh  0 vdd ahi hi BUFx2_ASAP7_75t_R
xbl  0 vdd alo lo BUFx2_ASAP7_75t_R

* swept output and current sensors
vsw  swp 0 dc 0.35
vfu  swp ofu 0
vfd  swp ofd 0
vcu  swp ocu 0
vcd  swp ocd 0

* one offset copy a pump, up on in one and dn in the other
xfu  vdd 0 hi lo lo hi nb ofu dfu cp_fine_m0
xbfu vdd 0 nb ofu dfu dumpbuf
xfd  vdd 0 lo hi hi lo nb ofd dfd cp_fine_m0
xbfd vdd 0 nb ofd dfd dumpbuf
xcu  vdd 0 hi lo lo hi nb ocu dcu cp_coarse_m0
xbcu vdd 0 nb ocu dcu dumpbuf
xcd  vdd 0 lo hi hi lo nb ocd dcd cp_coarse_m0
xbcd vdd 0 nb ocd dcd dumpbuf

.dc vsw 0.15 0.55 0.005
.control
set noaskquit
run
let fine_up = -i(vfu)
let fine_dn = i(vfd)
let coarse_up = -i(vcu)
let coarse_dn = i(vcd)
wrdata iv.txt fine_up fine_dn coarse_up coarse_dn
.endc
.end
