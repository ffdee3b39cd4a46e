* Pump I-V
* As the pump_iv block bench. iv.txt holds out, fine up, fine dn, coarse up and coarse dn, in A
* and positive as named.
.include header.spice
.include cells.spice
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

* one copy per current, switch held on
xfu  vdd 0 hi lo lo hi nb ofu dfu cp_fine
xbfu vdd 0 nb ofu dfu dumpbuf
xfd  vdd 0 lo hi hi lo nb ofd dfd cp_fine
xbfd vdd 0 nb ofd dfd dumpbuf
xcu  vdd 0 hi lo lo hi nb ocu dcu cp_coarse
xbcu vdd 0 nb ocu dcu dumpbuf
xcd  vdd 0 lo hi hi lo nb ocd dcd cp_coarse
xbcd vdd 0 nb ocd dcd dumpbuf

* 70 steps end exactly on vdd
.dc vsw 0 {vdd} {vdd/70}
.control
set noaskquit
run
let vout = v(swp)
let fine_up = -i(vfu)
let fine_dn = i(vfd)
let coarse_up = -i(vcu)
let coarse_dn = i(vcd)
wrdata iv.txt vout fine_up fine_dn coarse_up coarse_dn
echo "pump_iv_done = 1"
.endc
.end
