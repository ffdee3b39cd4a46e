* Pump I-V curves
* Four pump copies (fine and coarse, up held on and dn held on) share one output node swept
* 0 to vdd, each with its dump held by its own dumpbuf. The curves go to pump_iv_fine.txt and
* pump_iv_coarse.txt (v, i_up, i_dn in A) for the model.
.include header.spice
.include cells.spice
vdd  vdd 0 {vdd}
* bias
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
* fine, up held on
xfu  vdd 0 hi lo lo hi nb ofu dfu cp_fine
xbfu vdd 0 nb ofu dfu dumpbuf
* fine, dn held on
xfd  vdd 0 lo hi hi lo nb ofd dfd cp_fine
xbfd vdd 0 nb ofd dfd dumpbuf
* coarse, up held on
xcu  vdd 0 hi lo lo hi nb ocu dcu cp_coarse
xbcu vdd 0 nb ocu dcu dumpbuf
* coarse, dn held on
xcd  vdd 0 lo hi hi lo nb ocd dcd cp_coarse
xbcd vdd 0 nb ocd dcd dumpbuf
.dc vsw 0 {vdd} 0.005
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
let i_up = -i(vfu)
let i_dn = i(vfd)
let mmf = 100*(i_up - i_dn)/((i_up + i_dn)/2)
let mmfa = abs(mmf)
let c_up = -i(vcu)
let c_dn = i(vcd)
let mmc = 100*(c_up - c_dn)/((c_up + c_dn)/2)
let mmca = abs(mmc)
let ddf = abs(v(dfd) - v(ofd))*1e3
let ddc = abs(v(dcd) - v(ocd))*1e3
wrdata pump_iv_fine.txt i_up i_dn
let ci_up = c_up
let ci_dn = c_dn
wrdata pump_iv_coarse.txt ci_up ci_dn
let i_up_ua_v = i_up*1e6
meas dc fine_i_up_025_ua find i_up_ua_v at=0.25
let i_up_ua_v = i_up*1e6
meas dc fine_i_up_035_ua find i_up_ua_v at=0.35
let i_up_ua_v = i_up*1e6
meas dc fine_i_up_045_ua find i_up_ua_v at=0.45
let i_dn_ua_v = i_dn*1e6
meas dc fine_i_dn_025_ua find i_dn_ua_v at=0.25
let i_dn_ua_v = i_dn*1e6
meas dc fine_i_dn_035_ua find i_dn_ua_v at=0.35
let i_dn_ua_v = i_dn*1e6
meas dc fine_i_dn_045_ua find i_dn_ua_v at=0.45
meas dc fine_mismatch_pct_max max mmfa from=0.25 to=0.45
meas dc fine_mismatch_pct_at_max max mmf from=0.25 to=0.45
meas dc fine_mismatch_pct_at_min min mmf from=0.25 to=0.45
let c_up_ua_v = c_up*1e6
meas dc coarse_i_up_020_ua find c_up_ua_v at=0.20
let c_up_ua_v = c_up*1e6
meas dc coarse_i_up_025_ua find c_up_ua_v at=0.25
let c_up_ua_v = c_up*1e6
meas dc coarse_i_up_035_ua find c_up_ua_v at=0.35
let c_up_ua_v = c_up*1e6
meas dc coarse_i_up_045_ua find c_up_ua_v at=0.45
let c_up_ua_v = c_up*1e6
meas dc coarse_i_up_050_ua find c_up_ua_v at=0.50
let c_dn_ua_v = c_dn*1e6
meas dc coarse_i_dn_020_ua find c_dn_ua_v at=0.20
let c_dn_ua_v = c_dn*1e6
meas dc coarse_i_dn_025_ua find c_dn_ua_v at=0.25
let c_dn_ua_v = c_dn*1e6
meas dc coarse_i_dn_035_ua find c_dn_ua_v at=0.35
let c_dn_ua_v = c_dn*1e6
meas dc coarse_i_dn_045_ua find c_dn_ua_v at=0.45
let c_dn_ua_v = c_dn*1e6
meas dc coarse_i_dn_050_ua find c_dn_ua_v at=0.50
meas dc coarse_mismatch_pct_max max mmca from=0.2 to=0.5
meas dc coarse_mismatch_pct_at_max max mmc from=0.2 to=0.5
meas dc coarse_mismatch_pct_at_min min mmc from=0.2 to=0.5
* dump-to-out difference, dn-on copies
* With dn on, the dumpbuf sources the whole up current.
meas dc fine_dump_out_mv_max max ddf from=0.25 to=0.45
meas dc coarse_dump_out_mv_max max ddc from=0.2 to=0.5
.endc
.end
