* PFD overlap and offset
.include header.spice
.include cells.spice
* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton
* cannot meet the current tolerance through them (design notes). 10 pA is far below any
* current that sets a logic edge here.
.option abstol=1e-11
* 1 GHz reference, since the figures do not depend on the rate
* t_fb - t_ref by cycle 1-8: 0, -20, -10, -5, 0, +5, +10, +20 ps; en rises at 0.6 ns
* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
Vref sref 0 PULSE(0 {vdd} 990p 20p 20p 480p 1n)
Vfb sfb 0 PWL(
+ 0 0 990p 0 1010p {vdd} 1490p {vdd} 1510p 0 1970p 0 1990p {vdd} 2470p {vdd} 2490p 0
+ 2980p 0 3000p {vdd} 3480p {vdd} 3500p 0 3985p 0 4005p {vdd} 4485p {vdd} 4505p 0
+ 4990p 0 5010p {vdd} 5490p {vdd} 5510p 0 5995p 0 6015p {vdd} 6495p {vdd} 6515p 0
+ 7000p 0 7020p {vdd} 7500p {vdd} 7520p 0 8010p 0 8030p {vdd} 8510p {vdd} 8530p 0 )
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
tran 2p 8.8n 0 2p uic
wrdata pfd_wave.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
echo "pfd_wave_done = 1"
.endc
.end
