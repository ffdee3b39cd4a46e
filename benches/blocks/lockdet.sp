* Lock detector at three skews
* The real pfd drives the detector at 500 MHz, since the detector is timed by edges. fdiv is
* skewed 0 for three cycles, then +50 and -50 ps, two cycles each. A positive skew means refb
* leads. phase_ok is read 0.3 ns before the next skew, after the retiming flip-flop has taken
* the first samples at this skew. The samplers keep no state past one cycle, so the order of
* the skews does not matter. lockdet_window.sp steps the skew in 10 ps for the window's edge.
.include header.spice
.include cells.spice

* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton cannot
* meet the current tolerance through them, so the step collapses (design notes).
.option abstol=1e-11
.option klu

* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0

* stimulus through equal kit buffers
Vref sref 0 PULSE(0 {vdd} 990p 20p 20p 980p 2n)
Vfb sfb 0 PWL(
+ 0 0 990p 0 1010p {vdd} 1990p {vdd} 2010p 0 2990p 0 3010p {vdd} 3990p {vdd} 4010p 0 4990p 0
+ 5010p {vdd} 5990p {vdd} 6010p 0 7040p 0 7060p {vdd} 8040p {vdd} 8060p 0 9040p 0 9060p {vdd}
+ 10040p {vdd} 10060p 0 10940p 0 10960p {vdd} 11940p {vdd} 11960p 0 12940p 0 12960p {vdd}
+ 13940p {vdd} 13960p 0 )
xbr vss vdd sref refb BUFx2_ASAP7_75t_R
xbf vss vdd sfb fdiv BUFx2_ASAP7_75t_R

* pfd with its pump switch gates (~4 fF a pin)
xpfd vdd vss vdd refb fdiv up upb dn dnb pfd
Cup  up  vss {8f*cfac}
Cupb upb vss {8f*cfac}
Cdn  dn  vss {8f*cfac}
Cdnb dnb vss {8f*cfac}

* detector and logic input
xdut vdd vss refb fdiv up dn phase_ok lockdet
Clog phase_ok vss {2f*cfac}

* per skew
.meas tran skew_p0_s trig v(refb) val={vdd/2} rise=2 targ v(fdiv) val={vdd/2} rise=2
.meas tran phase_ok_v_p0 find v(phase_ok) at=6700p
.meas tran phase_ok_p0 param='phase_ok_v_p0 > vdd/2 ? 1 : 0'
.meas tran skew_p50_s trig v(refb) val={vdd/2} rise=4 targ v(fdiv) val={vdd/2} rise=4
.meas tran phase_ok_v_p50 find v(phase_ok) at=10700p
.meas tran phase_ok_p50 param='phase_ok_v_p50 > vdd/2 ? 1 : 0'
.meas tran skew_m50_s trig v(refb) val={vdd/2} rise=6 targ v(fdiv) val={vdd/2} rise=6
.meas tran phase_ok_v_m50 find v(phase_ok) at=14700p
.meas tran phase_ok_m50 param='phase_ok_v_m50 > vdd/2 ? 1 : 0'
* window sides at zero skew: refb to the up sampler clock (D) and to up's fall (Tf)
.meas tran delay_line_s trig v(refb) val={vdd/2} rise=3 targ v(xdut.rd) val={vdd/2} rise=1 td=5n
.meas tran up_fall_s trig v(refb) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=1 td=5n

.control
echo "lockdet bench: 15 ns transient, skews 0, +50 and -50 ps"
save v(refb) v(fdiv) v(up) v(phase_ok) v(xdut.rd)
* 3 ps keeps every phase_ok of 2 ps. At 4 and 5 ps the step collapses on the first edge at
* ff -40 C.
tran 3p 15n 0 3p uic
echo "lockdet bench: done"
.endc
.end
