* lf_coarse block bench: the coarse capacitor as seen at vc, the cal tie (on resistance at
* mid-rail, settling of vc from 0 V to vm), and the tie's leakage with cal low at the ends of the
* coarse window (vc = 0.2 and 0.5 V against vm). cal through a kit buffer; vm held at the expected
* mid-rail by a source (the dumpbuf's place).
.include header.spice
.include cells.spice
vsup  vdd  0 {vdd}
* --- x1: cal rises at 1 ns; vc starts at 0 V (.ic)
vcs   cals 0 pwl(0 0 1n 0 1.02n {vdd})
xbc   0 vdd cals cal BUFx2_ASAP7_75t_R
vvm   vm   0 {vdd/2*0.984}
x1 vc 0 cal vm lf_coarse
* --- x2: cal low, vc held at 0.5 V and at 0.2 V (two instances): the off leakage
vlo   los  0 0
xbl   0 vdd los cal0 BUFx2_ASAP7_75t_R
vch   vch  0 0.5
x2 vch 0 cal0 vm lf_coarse
vcl   vcl  0 0.2
x3 vcl 0 cal0 vm lf_coarse
* --- x4: the capacitance, by an AC current into vc (cal low)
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
* on resistance at mid-rail: the tie's time constant near vm (from 10 mV to 1 mV off vm, ln 10)
meas tran m_t10 when v(vc)=m_vm-10m cross=1
let rtie_kohm = (m_t1 - m_t10) / 2.302585 / (ac1.cc_pf * 1e-12) / 1000
print rtie_kohm
.endc
.end
