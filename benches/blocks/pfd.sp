* Phase-frequency detector (the architecture, section Blocks)
.include header.spice
.include cells.spice
* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton
* cannot meet the current tolerance through them (design notes). 10 pA is far below any
* current that sets a logic edge here.
.option abstol=1e-11
* 500 MHz reference, since the figures do not depend on the rate
* t_fb - t_ref by cycle: 0-1 (en low) -500; 2 0; 3-9 -20, -10, -5, 0, +5, +10, +20 ps
* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
Vref sref 0 PULSE(0 {vdd} 990p 20p 20p 980p 2n)
Vfb sfb 0 PWL(
+ 0 0 490p 0 510p {vdd} 1490p {vdd} 1510p 0 2490p 0
+ 2510p {vdd} 3490p {vdd} 3510p 0 4990p 0 5010p {vdd} 5990p {vdd}
+ 6010p 0 6970p 0 6990p {vdd} 7970p {vdd} 7990p 0 8980p 0
+ 9000p {vdd} 9980p {vdd} 10000p 0 10985p 0 11005p {vdd} 11985p {vdd}
+ 12005p 0 12990p 0 13010p {vdd} 13990p {vdd} 14010p 0 14995p 0
+ 15015p {vdd} 15995p {vdd} 16015p 0 17000p 0 17020p {vdd} 18000p {vdd}
+ 18020p 0 19010p 0 19030p {vdd} 20010p {vdd} 20030p 0 )
Ven sen 0 PWL(0 0 4490p 0 4510p {vdd})
xbr vss vdd sref ref BUFx2_ASAP7_75t_R
xbf vss vdd sfb fb BUFx2_ASAP7_75t_R
xbe vss vdd sen en BUFx2_ASAP7_75t_R
xdut vdd vss en ref fb up upb dn dnb pfd
* loads: both pumps' switch gates and the lock detector
* The pumps' out and dump sit on 20 pF from mid-rail, and their currents are not measured.
xbi vdd vss nb pb bias
xpf vdd vss up upb dn dnb nb outf dumpf cp_fine
xpc vdd vss up upb dn dnb nb outc dumpc cp_coarse
Cof outf  vss {20p*cfac}
Cdf dumpf vss {20p*cfac}
Coc outc  vss {20p*cfac}
Cdc dumpc vss {20p*cfac}
xld vdd vss ref fb up dn phase_ok lockdet
* start the bias at its tt operating point
* Its filters take ~0.5 us to settle from 0, and the switch gate load barely depends on the
* pump current.
.ic v(nb)=0.369 v(xbi.nbi)=0.369 v(pb)=0.293 v(xbi.pbi)=0.293 v(xbi.su)=0.7
.ic v(outf)=0.35 v(dumpf)=0.35 v(outc)=0.35 v(dumpc)=0.35
.csparam vddc={vdd}
.control
tran 1p 21n 0 1p uic
wrdata pfd_wave.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
shell ../../../bin/pfd_meas pfd_wave.txt $&vddc 4.7e-9
.endc
.end
