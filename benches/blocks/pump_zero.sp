* Pump charge near zero phase error
* The real pfd drives both pumps and the lock detector as in dolmen_core. The deck measures
* the skew at the PFD's pins, because their loads differ (-0.93 ps at tt with equal sources).
* fdiv - refb is 0, 0, 0, -10, +10, 0 ps at reference edges every 4 ns from 1 ns, and the first
* two cycles let the replica loops settle. Each cycle's charge runs from 1 ns before its edge
* to 3 ns after, so leakage between pulses counts.
.include header.spice
.include cells.spice
.param tref=4n
vdd  vdd 0 {vdd}
xbi  vdd 0 nb pb bias

* equal sources, equal buffers
vr   sr 0 pulse(0 {vdd} 1n 20p 20p 1980p {tref})
vf   sf 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0
+ 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0
+ 9n 0 9.02n {vdd} 11n {vdd} 11.02n 0
+ 12.99n 0 13.01n {vdd} 15n {vdd} 15.02n 0
+ 17.01n 0 17.03n {vdd} 19n {vdd} 19.02n 0
+ 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0)
xbr  0 vdd sr refb BUFx2_ASAP7_75t_R
xbf  0 vdd sf fdiv BUFx2_ASAP7_75t_R
xten 0 vdd en TIEHIx1_ASAP7_75t_R
xtlo 0 vdd cal TIELOx1_ASAP7_75t_R

* pfd and lock detector
xpfd vdd 0 en refb fdiv up upb dn dnb pfd
xld  vdd 0 refb fdiv up dn phase_ok lockdet

* fine pump, cal low
xcpf vdd 0 up upb dn dnb nb pfo dumpf cp_fine
xdbf vdd 0 nb pfo dumpf dumpbuf
vsf  pfo pf 0
xlff vdd 0 pf vf vm cal vm lf_fine

* coarse pump into lf_coarse
xcpc vdd 0 up upb dn dnb nb vco dumpc cp_coarse
xdbc vdd 0 nb vco dumpc dumpbuf
vsc  vco vc 0
xlfc vc 0 cal vm lf_coarse

* top-level wire loads
cw1 up    0 {0.15f*wire}
cw2 upb   0 {0.15f*wire}
cw3 dn    0 {0.15f*wire}
cw4 dnb   0 {0.15f*wire}
cw5 pf    0 {0.15f*wire}
cw6 vc    0 {0.15f*wire}
cw7 refb  0 {0.15f*wire}
cw8 fdiv  0 {0.15f*wire}

* start from tt operating points, vbp from the pump_start bench
.ic v(vdd)={vdd} v(nb)=0.369 v(xbi.nbi)=0.369 v(pb)=0.293 v(xbi.pbi)=0.293 v(xbi.su)=0.7
.ic v(xlff.vq)=0.6887 v(vm)=0.3443 v(pf)=0.3443 v(pfo)=0.3443 v(vf)=0.3443 v(dumpf)=0.3443
.ic v(vc)=0.3606 v(vco)=0.3606 v(dumpc)=0.3606
.ic v(xcpf.vbp)=0.4555 v(xcpc.vbp)=0.4522 v(xcpf.rep)=0.3443 v(xcpc.rep)=0.3606
.tran 1p 25n uic
.control
set noaskquit
run
let th = v(vdd)[0] / 2
meas tran sk1 trig v(refb) val=th td=8n rise=1 targ v(fdiv) val=th td=8n rise=1
meas tran sk2 trig v(refb) val=th td=12n rise=1 targ v(fdiv) val=th td=12n rise=1
meas tran sk3 trig v(refb) val=th td=16n rise=1 targ v(fdiv) val=th td=16n rise=1
meas tran sk4 trig v(refb) val=th td=20n rise=1 targ v(fdiv) val=th td=20n rise=1
meas tran qc1 integ i(vsc) from=8n to=12n
meas tran qc2 integ i(vsc) from=12n to=16n
meas tran qc3 integ i(vsc) from=16n to=20n
meas tran qc4 integ i(vsc) from=20n to=24n
meas tran qf1 integ i(vsf) from=8n to=12n
meas tran qf2 integ i(vsf) from=12n to=16n
meas tran qf3 integ i(vsf) from=16n to=20n
meas tran qf4 integ i(vsf) from=20n to=24n
* pulse widths at the pump gates, zero-skew cycles
meas tran wu1 trig v(up) val=th td=8n rise=1 targ v(up) val=th td=8n fall=1
meas tran wd1 trig v(dn) val=th td=8n rise=1 targ v(dn) val=th td=8n fall=1
meas tran wu4 trig v(up) val=th td=20n rise=1 targ v(up) val=th td=20n fall=1
meas tran wd4 trig v(dn) val=th td=20n rise=1 targ v(dn) val=th td=20n fall=1
* nb dip at the last pulse
meas tran nb_pre find v(nb) at=20.95n
meas tran nb_min min v(nb) from=20.95n to=22n
* charge between pulses
meas tran qc_idle integ i(vsc) from=22n to=24n
meas tran qf_idle integ i(vsf) from=22n to=24n
wrdata pump_zero.txt v(refb) v(fdiv) v(up) v(upb) v(dn) v(dnb) i(vsc) i(vsf) v(nb) v(vc) v(pf)
* Each pump's zero-charge skew comes from the +-10 ps slope. pin_zero_ps is the skew at which
* up and dn are equally wide at the gates, so the difference is the pumps' own share
* (injection, feedthrough, switching).
let skew_c1_ps = sk1 * 1e12
let skew_c4_ps = sk4 * 1e12
let coarse_q0_fc = (qc1 + qc4) / 2 * 1e15
let fine_q0_fc = (qf1 + qf4) / 2 * 1e15
let coarse_slope_fc_per_ps = (qc3 - qc2) / (sk3 - sk2) * 1e3
let fine_slope_fc_per_ps = (qf3 - qf2) / (sk3 - sk2) * 1e3
let coarse_zero_ps = (sk1 + sk4) / 2 * 1e12 - coarse_q0_fc / coarse_slope_fc_per_ps
let fine_zero_ps = (sk1 + sk4) / 2 * 1e12 - fine_q0_fc / fine_slope_fc_per_ps
let pin_net_ps = ((wu1 - wd1) + (wu4 - wd4)) / 2 * 1e12
let pin_zero_ps = (sk1 + sk4) / 2 * 1e12 - pin_net_ps
let nb_dip_uv = (nb_min - nb_pre) * 1e6
let coarse_idle_fc = qc_idle * 1e15
let fine_idle_fc = qf_idle * 1e15
echo "skew_c1_ps = $&skew_c1_ps"
echo "skew_c4_ps = $&skew_c4_ps"
echo "coarse_q0_fc = $&coarse_q0_fc"
echo "fine_q0_fc = $&fine_q0_fc"
echo "coarse_slope_fc_per_ps = $&coarse_slope_fc_per_ps"
echo "fine_slope_fc_per_ps = $&fine_slope_fc_per_ps"
echo "coarse_zero_ps = $&coarse_zero_ps"
echo "fine_zero_ps = $&fine_zero_ps"
echo "pin_net_ps = $&pin_net_ps"
echo "pin_zero_ps = $&pin_zero_ps"
echo "nb_dip_uv = $&nb_dip_uv"
echo "coarse_idle_fc = $&coarse_idle_fc"
echo "fine_idle_fc = $&fine_idle_fc"
.endc
.end
