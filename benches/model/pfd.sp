* PFD overlap and offset
.include header.spice
.include cells.spice
* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton
* cannot meet the current tolerance through them (design notes). 10 pA is far below any
* current that sets a logic edge here.
.option abstol=1e-11
* 2 GHz reference, since each cycle's pulses end within 0.2 ns
* Against a 1 GHz deck the offset moved 0.15 ps at ss, less than the pulses' own drift over
* the cycles (design notes).
* t_fb - t_ref by cycle 1-8: 0, -20, -10, -5, 0, +5, +10, +20 ps; en rises at 0.6 ns
* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
Vref sref 0 PULSE(0 {vdd} 990p 20p 20p 230p 500p)
Vfb sfb 0 PWL(
+ 0 0 990p 0 1010p {vdd} 1240p {vdd} 1260p 0 1470p 0 1490p {vdd} 1720p {vdd} 1740p 0 1980p 0
+ 2000p {vdd} 2230p {vdd} 2250p 0 2485p 0 2505p {vdd} 2735p {vdd} 2755p 0 2990p 0 3010p {vdd}
+ 3240p {vdd} 3260p 0 3495p 0 3515p {vdd} 3745p {vdd} 3765p 0 4000p 0 4020p {vdd} 4250p {vdd}
+ 4270p 0 4510p 0 4530p {vdd} 4760p {vdd} 4780p 0 )
Ven sen 0 PWL(0 0 590p 0 610p {vdd})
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
* a 2 ps step moved overlap and offset 0.2 ps from a 1 ps step (tt)
tran 2p 4.81n 0 2p uic
wrdata pfd_wave.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
echo "pfd_wave_done = 1"
.endc
.end
