* Fine loop filter
* An ideal current source stands for cp_fine, with 20 fF at in for the pump drains and the
* dumpbuf input and 2 fF at vf for the V-to-I gate.
.include header.spice
.include cells.spice
.csparam vddv={vdd}
* x1: filter as in the loop, vm at mid-rail
vsup  vdd  0 {vdd}
vcals cals 0 0
xbc   0 vdd cals cal BUFx2_ASAP7_75t_R
ipump 0 in dc 0 ac 1 pulse(0 300u 1n 2p 2p 8p 100n)
cpar  in  0 20f
cvco  vf  0 2f
vvm   vm  0 {vdd/2*0.984}
x1 vdd 0 in vf vmref cal vm lf_fine
* x2: supply transfer to vq
vsup2 vdd2 0 {vdd} ac 1
x2 vdd2 0 in2 vf2 vmref2 0 vm2 lf_fine
cpar2 in2 0 20f
cvco2 vf2 0 2f
vvm2  vm2 0 {vdd/2*0.984}
* x3: tie resistance, vf pulled +-10 uA
vcalh calh 0 {vdd}
xbc3  0 vdd calh cal3 BUFx2_ASAP7_75t_R
itie  0 vf3 dc 0
x3 vdd 0 in3 vf3 vmref3 cal3 vm3 lf_fine
vvm3  vm3 0 {vdd/2*0.984}
.control
set noaskquit
* mid-rail bias
op
let vq_drop_pct = 100 * (vddv - v(x1.vq)) / vddv
let vmref_minus_in_mv = 1000 * (v(vmref) - v(in))
let vin_mv = 1000 * v(in)
print vq_drop_pct vmref_minus_in_mv vin_mv
* tie resistance from a DC sweep
dc itie -10u 10u 20u
let rtie_kohm = (v(vf3)[1] - v(vf3)[0]) / 20e-6 / 1000
print rtie_kohm
* fine transfer impedance and vq filter
* Read |Zt| at fc = 7 MHz, the crossover, because below ~2 MHz Cq is not yet a short.
ac dec 200 100k 10g
meas ac m_zt7 find vm(vf) at=7e6
meas ac m_lag7 find vp(vf) at=7e6
meas ac m_lag84 find vp(vf) at=84e6
meas ac m_vf3db when vdb(vf)=-3.0103+vdb(vf)[0] fall=1
meas ac m_vq3db when vdb(x2.vq)=-3.0103 fall=1
let zt7_kohm = m_zt7 / 1000
let lag7_deg = -m_lag7 * 180 / pi
let lag84_deg = -m_lag84 * 180 / pi
let vf_3db_mhz = m_vf3db / 1e6
let vq_corner_mhz = m_vq3db / 1e6
print zt7_kohm lag7_deg lag84_deg vf_3db_mhz vq_corner_mhz
* one 300 uA x 8 ps pulse (2.4 fC, a settled loop's net charge per cycle)
tran 1p 12n
meas tran m_vf0 find v(vf) at=0.9n
meas tran m_vfmax max v(vf) from=1n to=12n
let vf_step_mv = 1000 * (m_vfmax - m_vf0)
print vf_step_mv
.endc
.end
