* Lock detector window
* Run by hand for the window's edge to 10 ps; the lockdet bench runs only the rows' skews.
* The real pfd drives the detector at 500 MHz, since the detector is timed by edges. fdiv is
* skewed 0 for three cycles, then +10, -10, +20, -20, ... +50, -50, +200, -200 ps, two cycles
* each. A positive skew means refb leads. phase_ok is read 0.3 ns before the next skew, after
* the retiming flip-flop has taken the first samples at this skew.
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
+ 5010p {vdd} 5990p {vdd} 6010p 0 7000p 0 7020p {vdd} 8000p {vdd} 8020p 0 9000p 0 9020p {vdd}
+ 10000p {vdd} 10020p 0 10980p 0 11000p {vdd} 11980p {vdd} 12000p 0 12980p 0 13000p {vdd}
+ 13980p {vdd} 14000p 0 15010p 0 15030p {vdd} 16010p {vdd} 16030p 0 17010p 0 17030p {vdd}
+ 18010p {vdd} 18030p 0 18970p 0 18990p {vdd} 19970p {vdd} 19990p 0 20970p 0 20990p {vdd}
+ 21970p {vdd} 21990p 0 23020p 0 23040p {vdd} 24020p {vdd} 24040p 0 25020p 0 25040p {vdd}
+ 26020p {vdd} 26040p 0 26960p 0 26980p {vdd} 27960p {vdd} 27980p 0 28960p 0 28980p {vdd}
+ 29960p {vdd} 29980p 0 31030p 0 31050p {vdd} 32030p {vdd} 32050p 0 33030p 0 33050p {vdd}
+ 34030p {vdd} 34050p 0 34950p 0 34970p {vdd} 35950p {vdd} 35970p 0 36950p 0 36970p {vdd}
+ 37950p {vdd} 37970p 0 39040p 0 39060p {vdd} 40040p {vdd} 40060p 0 41040p 0 41060p {vdd}
+ 42040p {vdd} 42060p 0 42940p 0 42960p {vdd} 43940p {vdd} 43960p 0 44940p 0 44960p {vdd}
+ 45940p {vdd} 45960p 0 47190p 0 47210p {vdd} 48190p {vdd} 48210p 0 49190p 0 49210p {vdd}
+ 50190p {vdd} 50210p 0 50790p 0 50810p {vdd} 51790p {vdd} 51810p 0 52790p 0 52810p {vdd}
+ 53790p {vdd} 53810p 0 )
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
.meas tran skew_p10_s trig v(refb) val={vdd/2} rise=4 targ v(fdiv) val={vdd/2} rise=4
.meas tran phase_ok_v_p10 find v(phase_ok) at=10700p
.meas tran phase_ok_p10 param='phase_ok_v_p10 > vdd/2 ? 1 : 0'
.meas tran skew_m10_s trig v(refb) val={vdd/2} rise=6 targ v(fdiv) val={vdd/2} rise=6
.meas tran phase_ok_v_m10 find v(phase_ok) at=14700p
.meas tran phase_ok_m10 param='phase_ok_v_m10 > vdd/2 ? 1 : 0'
.meas tran skew_p20_s trig v(refb) val={vdd/2} rise=8 targ v(fdiv) val={vdd/2} rise=8
.meas tran phase_ok_v_p20 find v(phase_ok) at=18700p
.meas tran phase_ok_p20 param='phase_ok_v_p20 > vdd/2 ? 1 : 0'
.meas tran skew_m20_s trig v(refb) val={vdd/2} rise=10 targ v(fdiv) val={vdd/2} rise=10
.meas tran phase_ok_v_m20 find v(phase_ok) at=22700p
.meas tran phase_ok_m20 param='phase_ok_v_m20 > vdd/2 ? 1 : 0'
.meas tran skew_p30_s trig v(refb) val={vdd/2} rise=12 targ v(fdiv) val={vdd/2} rise=12
.meas tran phase_ok_v_p30 find v(phase_ok) at=26700p
.meas tran phase_ok_p30 param='phase_ok_v_p30 > vdd/2 ? 1 : 0'
.meas tran skew_m30_s trig v(refb) val={vdd/2} rise=14 targ v(fdiv) val={vdd/2} rise=14
.meas tran phase_ok_v_m30 find v(phase_ok) at=30700p
.meas tran phase_ok_m30 param='phase_ok_v_m30 > vdd/2 ? 1 : 0'
.meas tran skew_p40_s trig v(refb) val={vdd/2} rise=16 targ v(fdiv) val={vdd/2} rise=16
.meas tran phase_ok_v_p40 find v(phase_ok) at=34700p
.meas tran phase_ok_p40 param='phase_ok_v_p40 > vdd/2 ? 1 : 0'
.meas tran skew_m40_s trig v(refb) val={vdd/2} rise=18 targ v(fdiv) val={vdd/2} rise=18
.meas tran phase_ok_v_m40 find v(phase_ok) at=38700p
.meas tran phase_ok_m40 param='phase_ok_v_m40 > vdd/2 ? 1 : 0'
.meas tran skew_p50_s trig v(refb) val={vdd/2} rise=20 targ v(fdiv) val={vdd/2} rise=20
.meas tran phase_ok_v_p50 find v(phase_ok) at=42700p
.meas tran phase_ok_p50 param='phase_ok_v_p50 > vdd/2 ? 1 : 0'
.meas tran skew_m50_s trig v(refb) val={vdd/2} rise=22 targ v(fdiv) val={vdd/2} rise=22
.meas tran phase_ok_v_m50 find v(phase_ok) at=46700p
.meas tran phase_ok_m50 param='phase_ok_v_m50 > vdd/2 ? 1 : 0'
.meas tran skew_p200_s trig v(refb) val={vdd/2} rise=24 targ v(fdiv) val={vdd/2} rise=24
.meas tran phase_ok_v_p200 find v(phase_ok) at=50700p
.meas tran phase_ok_p200 param='phase_ok_v_p200 > vdd/2 ? 1 : 0'
.meas tran skew_m200_s trig v(refb) val={vdd/2} rise=26 targ v(fdiv) val={vdd/2} rise=26
.meas tran phase_ok_v_m200 find v(phase_ok) at=54700p
.meas tran phase_ok_m200 param='phase_ok_v_m200 > vdd/2 ? 1 : 0'
* window sides at zero skew: refb to the up sampler clock (D) and to up's fall (Tf)
.meas tran delay_line_s trig v(refb) val={vdd/2} rise=3 targ v(xdut.rd) val={vdd/2} rise=1 td=5n
.meas tran up_fall_s trig v(refb) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=1 td=5n

.control
echo "lockdet bench: 55 ns transient, 13 skews"
save v(refb) v(fdiv) v(up) v(phase_ok) v(xdut.rd)
* 3 ps keeps every phase_ok of 2 ps. At 4 and 5 ps the step collapses on the first edge at
* ff -40 C.
tran 3p 55n 0 3p uic
echo "lockdet bench: done"
.endc
.end
