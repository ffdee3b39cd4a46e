* Reference buffer (the architecture, section Blocks)
* An ideal 50 % pulse at 250 MHz through a kit buffer, as from the pad, into the real ~10 fF load.
.include header.spice
.include cells.spice
* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton
* cannot meet the current tolerance through them (design notes).
.option abstol=1e-11
.param fref=250e6
.param tref={1/fref}
* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
Vin sin 0 PULSE(0 {vdd} 500p 20p 20p {tref/2-20p} {tref})
xbi vss vdd sin in BUFx2_ASAP7_75t_R
xdut vdd vss in out refbuf
* loads: PFD (en low), lock detector, logic
xpfd vdd vss vss out vss up upb dn dnb pfd
xld vdd vss out vss up dn phase_ok lockdet
Clog out vss {10f*cfac}
* figures from the third cycle on
.meas tran th_in  trig v(in)  val={vdd/2} rise=3 targ v(in)  val={vdd/2} fall=3
.meas tran tp_in  trig v(in)  val={vdd/2} rise=3 targ v(in)  val={vdd/2} rise=4
.meas tran th_out trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran tp_out trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=4
.meas tran duty_in_pct  param='100*th_in/tp_in'
.meas tran duty_out_pct param='100*th_out/tp_out'
.meas tran tpd_rise trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran tpd_fall trig v(in) val={vdd/2} fall=3 targ v(out) val={vdd/2} fall=3
.meas tran tr_out trig v(out) val={0.2*vdd} rise=3 targ v(out) val={0.8*vdd} rise=3
.meas tran tf_out trig v(out) val={0.8*vdd} fall=3 targ v(out) val={0.2*vdd} fall=3
.control
tran 1p 13n 0 1p uic
.endc
.end
