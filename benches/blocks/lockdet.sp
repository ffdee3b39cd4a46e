* lockdet bench: phase_ok against the phase error at the PFD's inputs, both signs
* (the architecture, section Blocks; design review, fault R9). The real pfd (en high) drives
* the lock detector; refb at 500 MHz (a 2 ns period halves the run; the detector's timing
* is set by edges, not by the rate), fdiv with a set skew t_fdiv - t_refb held for two cycles:
*   0 (three cycles: settle), +10, -10, +50, -50, +200, -200 ps.
* phase_ok is read 0.3 ns before the first refb edge of the next skew, i.e. after the retiming
* flip-flop has taken the first cycle's samples at this skew. Positive skew: refb leads (up
* pulses); negative: fdiv leads (dn pulses). Both large errors must give phase_ok = 0.
.include header.spice
.include cells.spice
* the kit cell netlists hold 1e-5 ohm resistors: at the default abstol (1 pA) Newton cannot meet
* the current tolerance through them and the step collapses (design notes)
.option abstol=1e-11
* supply ramps up from 0 (the run starts from all nodes at 0, uic: no operating point)
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
* stimulus: ideal sources through kit buffers (equal paths, so the skew at the pins is the set one;
* the measured skew is printed as well)
Vref sref 0 PULSE(0 {vdd} 990p 20p 20p 980p 2n)
Vfb sfb 0 PWL(
+ 0 0 990p 0 1010p {vdd} 1990p {vdd} 2010p 0 2990p 0
+ 3010p {vdd} 3990p {vdd} 4010p 0 4990p 0 5010p {vdd} 5990p {vdd}
+ 6010p 0 7000p 0 7020p {vdd} 8000p {vdd} 8020p 0 9000p 0
+ 9020p {vdd} 10000p {vdd} 10020p 0 10980p 0 11000p {vdd} 11980p {vdd}
+ 12000p 0 12980p 0 13000p {vdd} 13980p {vdd} 14000p 0 15040p 0
+ 15060p {vdd} 16040p {vdd} 16060p 0 17040p 0 17060p {vdd} 18040p {vdd}
+ 18060p 0 18940p 0 18960p {vdd} 19940p {vdd} 19960p 0 20940p 0
+ 20960p {vdd} 21940p {vdd} 21960p 0 23190p 0 23210p {vdd} 24190p {vdd}
+ 24210p 0 25190p 0 25210p {vdd} 26190p {vdd} 26210p 0 26790p 0
+ 26810p {vdd} 27790p {vdd} 27810p 0 28790p 0 28810p {vdd} 29790p {vdd}
+ 29810p 0 )
xbr vss vdd sref refb BUFx2_ASAP7_75t_R
xbf vss vdd sfb fdiv BUFx2_ASAP7_75t_R
xpfd vdd vss vdd refb fdiv up upb dn dnb pfd
* pump switch gates on the PFD outputs (~4 fF a pin, one fine and one coarse pump)
Cup  up  vss {8f*cfac}
Cupb upb vss {8f*cfac}
Cdn  dn  vss {8f*cfac}
Cdnb dnb vss {8f*cfac}
xdut vdd vss refb fdiv up dn phase_ok lockdet
* the logic's input
Clog phase_ok vss {2f*cfac}
.meas tran skew_p0_s trig v(refb) val={vdd/2} rise=2 targ v(fdiv) val={vdd/2} rise=2
.meas tran phase_ok_v_p0 find v(phase_ok) at=6700p
.meas tran phase_ok_p0 param='phase_ok_v_p0 > vdd/2 ? 1 : 0'
.meas tran skew_p10_s trig v(refb) val={vdd/2} rise=4 targ v(fdiv) val={vdd/2} rise=4
.meas tran phase_ok_v_p10 find v(phase_ok) at=10700p
.meas tran phase_ok_p10 param='phase_ok_v_p10 > vdd/2 ? 1 : 0'
.meas tran skew_m10_s trig v(refb) val={vdd/2} rise=6 targ v(fdiv) val={vdd/2} rise=6
.meas tran phase_ok_v_m10 find v(phase_ok) at=14700p
.meas tran phase_ok_m10 param='phase_ok_v_m10 > vdd/2 ? 1 : 0'
.meas tran skew_p50_s trig v(refb) val={vdd/2} rise=8 targ v(fdiv) val={vdd/2} rise=8
.meas tran phase_ok_v_p50 find v(phase_ok) at=18700p
.meas tran phase_ok_p50 param='phase_ok_v_p50 > vdd/2 ? 1 : 0'
.meas tran skew_m50_s trig v(refb) val={vdd/2} rise=10 targ v(fdiv) val={vdd/2} rise=10
.meas tran phase_ok_v_m50 find v(phase_ok) at=22700p
.meas tran phase_ok_m50 param='phase_ok_v_m50 > vdd/2 ? 1 : 0'
.meas tran skew_p200_s trig v(refb) val={vdd/2} rise=12 targ v(fdiv) val={vdd/2} rise=12
.meas tran phase_ok_v_p200 find v(phase_ok) at=26700p
.meas tran phase_ok_p200 param='phase_ok_v_p200 > vdd/2 ? 1 : 0'
.meas tran skew_m200_s trig v(refb) val={vdd/2} rise=14 targ v(fdiv) val={vdd/2} rise=14
.meas tran phase_ok_v_m200 find v(phase_ok) at=30700p
.meas tran phase_ok_m200 param='phase_ok_v_m200 > vdd/2 ? 1 : 0'
.control
tran 1p 31n 0 1p uic
.endc
.end
