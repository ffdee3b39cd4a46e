* Coarse filter and cal tie
* Reads the capacitance at vc, the tie's on resistance and settling to vm, and its leakage
* with cal low at vc = 0.2 and 0.5 V. A source holds vm at mid-rail in the dumpbuf's place.
.include header.spice
.include cells.spice
vsup  vdd  0 {vdd}
* x1: cal rises at 1 ns, vc from 0 V
vcs   cals 0 pwl(0 0 1n 0 1.02n {vdd})
xbc   0 vdd cals cal BUFx2_ASAP7_75t_R
vvm   vm   0 {vdd/2*0.984}
x1 vc 0 cal vm lf_coarse
* x2: off leakage at 0.5 and 0.2 V
vlo   los  0 0
xbl   0 vdd los cal0 BUFx2_ASAP7_75t_R
vch   vch  0 0.5
x2 vch 0 cal0 vm lf_coarse
vcl   vcl  0 0.2
x3 vcl 0 cal0 vm lf_coarse
* x4: AC capacitance, cal low
iac   0 vca dc 0 ac 1
rdc   vca vm 1e12
x4 vca 0 cal0 vm lf_coarse
.ic v(vc)=0
.option abstol=1e-11
.control
set noaskquit
op
let leak_hi_na = 1e9 * abs(i(vch))
let leak_lo_na = 1e9 * abs(i(vcl))
print leak_hi_na leak_lo_na
ac lin 1 1e6 1e6
let cc_pf = 1e12 * abs(1 / (2 * pi * 1e6 * imag(v(vca))))
print cc_pf
tran 1n 1.5u 0 1n uic
meas tran m_vc0 find v(vc) at=0.9n
print m_vc0
meas tran m_vm find v(vm) at=1.5u
meas tran m_t1 when v(vc)=m_vm-1m cross=1
let tie_settle_ns = (m_t1 - 1e-9) * 1e9
print tie_settle_ns
* on resistance from the time constant near vm (10 mV to 1 mV, ln 10)
meas tran m_t10 when v(vc)=m_vm-10m cross=1
let rtie_kohm = (m_t1 - m_t10) / 2.302585 / (ac1.cc_pf * 1e-12) / 1000
print rtie_kohm
.endc
.end
