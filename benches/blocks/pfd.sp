* pfd bench: reset overlap, en hold, gain near zero (the architecture, section Blocks)
.include header.spice
.include cells.spice
* ref at 250 MHz; fb follows with a set skew per cycle (ps), t_fb - t_ref:
*   cycles 0-2 (en low): -1000; 3: 0; 4-12: -20..+20 step 5; 13: +50; 14: -50; 15: +200; 16: -200
* Stimulus: ideal sources through kit buffers (real edges, real source impedance).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref sref 0 PULSE(0 {vdd} 1990p 20p 20p 1980p 4n)
Vfb sfb 0 PWL(
+ 0 0 990p 0 1010p {vdd} 2990p {vdd} 3010p 0 4990p 0
+ 5010p {vdd} 6990p {vdd} 7010p 0 8990p 0 9010p {vdd} 10990p {vdd}
+ 11010p 0 13990p 0 14010p {vdd} 15990p {vdd} 16010p 0 17970p 0
+ 17990p {vdd} 19970p {vdd} 19990p 0 21975p 0 21995p {vdd} 23975p {vdd}
+ 23995p 0 25980p 0 26000p {vdd} 27980p {vdd} 28000p 0 29985p 0
+ 30005p {vdd} 31985p {vdd} 32005p 0 33990p 0 34010p {vdd} 35990p {vdd}
+ 36010p 0 37995p 0 38015p {vdd} 39995p {vdd} 40015p 0 42000p 0
+ 42020p {vdd} 44000p {vdd} 44020p 0 46005p 0 46025p {vdd} 48005p {vdd}
+ 48025p 0 50010p 0 50030p {vdd} 52010p {vdd} 52030p 0 54040p 0
+ 54060p {vdd} 56040p {vdd} 56060p 0 57940p 0 57960p {vdd} 59940p {vdd}
+ 59960p 0 62190p 0 62210p {vdd} 64190p {vdd} 64210p 0 65790p 0
+ 65810p {vdd} 67790p {vdd} 67810p 0 )
Ven sen 0 PWL(0 0 11990p 0 12010p {vdd})
xbr vss vdd sref ref BUFx2_ASAP7_75t_R
xbf vss vdd sfb fb BUFx2_ASAP7_75t_R
xbe vss vdd sen en BUFx2_ASAP7_75t_R
xdut vdd vss en ref fb up upb dn dnb pfd
* loads: one fine and one coarse pump switch set on each output (~4 fF a pin)
* and the lock detector on up and dn (its flip-flop D inputs)
Cup  up  vss {8f*cfac}
Cupb upb vss {8f*cfac}
Cdn  dn  vss {8f*cfac}
Cdnb dnb vss {8f*cfac}
xld vdd vss ref fb up dn phase_ok lockdet
.control
tran 0.5p 70n 0 0.5p
wrdata pfd_wave.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
shell ../../../bin/pfd_meas pfd_wave.txt $(grep -o 'vdd=[0-9.]*' header.spice | cut -d= -f2) 12.2e-9
.endc
.end
