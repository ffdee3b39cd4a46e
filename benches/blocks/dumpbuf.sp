* Dump buffer offset, drive and step
.include header.spice
.include cells.spice
* bias: 10 uA into the reference diode
vdd  vdd 0 {vdd}
ib   vdd nb 10u
Nbr  nb nb 0 0 nmos_lvt l=40n nfin=2
* device under test, cal tie load
vin  in 0 dc 0.35 pwl(0 0.30 1n 0.30 1.05n 0.40 6n 0.40 6.05n 0.30 11n 0.30)
xd   vdd 0 nb in out dumpbuf
cl   out 0 {300f*cfac}
il   out 0 dc 0
.control
set noaskquit
* quiescent current at in = 0.35 V
op
let iq_ua = -i(vdd)*1e6 - 10
echo "iq_ua = $&iq_ua"
* offset over the range
dc vin 0.2 0.5 0.005
let off = (v(out)-v(in))*1e3
meas dc offset_mv_max max off
meas dc offset_mv_min min off
let offabs = abs(off)
meas dc offset_mv_absmax max offabs
wrdata dumpbuf_offset.txt off
* drive: out - in against load current (il > 0 sources)
* +-150 uA (I1/2, fine acquisition) over 0.25 to 0.45 V, +-30 uA (I2) at 0.2 and 0.5 V
foreach vi 0.25 0.35 0.45
  alter vin dc = $vi
  dc il -160u 160u 10u
  let err = (v(out)-$vi)*1e3
  meas dc src150 find err at=150u
  meas dc snk150 find err at=-150u
  echo "at in = $vi: err_src150_mv = $&src150  err_snk150_mv = $&snk150"
end
foreach vi 0.2 0.5
  alter vin dc = $vi
  dc il -40u 40u 10u
  let err = (v(out)-$vi)*1e3
  meas dc src30 find err at=30u
  meas dc snk30 find err at=-30u
  echo "at in = $vi: err_src30_mv = $&src30  err_snk30_mv = $&snk30"
end
alter vin dc = 0.35
alter il dc = 0
* step with 300 fF, 50 ps edges
tran 2p 11n
meas tran up_peak max v(out) from=1n to=6n
meas tran dn_min min v(out) from=6n to=11n
let ovs_up = (up_peak - 0.40)*1e3
let ovs_dn = (0.30 - dn_min)*1e3
echo "step_overshoot_up_mv = $&ovs_up"
echo "step_overshoot_dn_mv = $&ovs_dn"
meas tran t_up when v(out)=0.39 rise=1 from=1n
meas tran t_dn when v(out)=0.31 fall=1 from=6n
let ts_up = (t_up - 1n)*1e12
let ts_dn = (t_dn - 6n)*1e12
echo "step_t90_up_ps = $&ts_up"
echo "step_t90_dn_ps = $&ts_dn"
* same step into the dump node's 5 fF
alter cl = 5f
tran 2p 11n
meas tran up_peak_l max v(out) from=1n to=6n
meas tran dn_min_l min v(out) from=6n to=11n
let ovs_up_l = (up_peak_l - 0.40)*1e3
let ovs_dn_l = (0.30 - dn_min_l)*1e3
echo "step5f_overshoot_up_mv = $&ovs_up_l"
echo "step5f_overshoot_dn_mv = $&ovs_dn_l"
.endc
.end
