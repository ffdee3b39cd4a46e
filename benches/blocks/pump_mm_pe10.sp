* Fine pump, 10 ps phase error
* cp_fine at 250 MHz into lf_fine (cal low), with its real bias and dumpbuf. up rises 10 ps
* before dn and both fall together, as near lock, so the expected charge is I1 x 10 ps ~ 3 fC
* a cycle. dn is on for tov = 60 ps, at reference edges 1 and 5 ns.
* The run is cut to 9 ns, because the 13 ns form ran over 10 minutes at tt on a loaded machine.
* Each deck holds one pump, because a deck with two copies ran over 10 minutes (design
* notes). meas/pump_mm prints the figures of the cycle from 4.9 ns, and a line for each cycle
* so that a start-up tail shows.
.include header.spice
.include cells.spice
.param tref=4n tov=60p tlead=10p
vdd  vdd 0 {vdd}
* pump supply, for its power
vddp vddp 0 {vdd}
* bias
xbi  vdd 0 nb pb bias
vda  sda 0 pulse(0 {vdd} 1n 20p 20p {tov} {tref})
vdba sdba 0 pulse({vdd} 0 1n 20p 20p {tov} {tref})
xb1  0 vdd sda  dn  BUFx2_ASAP7_75t_R
xb2  0 vdd sdba dnb BUFx2_ASAP7_75t_R
vua  sua 0 pulse(0 {vdd} {1n-tlead} 20p 20p {tov+tlead} {tref})
vuba suba 0 pulse({vdd} 0 {1n-tlead} 20p 20p {tov+tlead} {tref})
xb3  0 vdd sua  up  BUFx2_ASAP7_75t_R
xb4  0 vdd suba upb BUFx2_ASAP7_75t_R
xp   vddp 0 up upb dn dnb nb out dump cp_fine
xbp  vddp 0 nb out dump dumpbuf
* output current sensor
vs   out lo 0
* cal low, vm tied to the filter's own vmref
* With cal low vm carries only the off ties' leakage, so the vm dumpbuf is left out.
xtl  0 vdd cal TIELOx1_ASAP7_75t_R
xlf  vdd 0 lo vf vm cal vm lf_fine
* Start from initial conditions (uic), because the operating point of these decks does not
* converge (design notes). The slow nodes take their tt values from a one-pump deck that
* converged, and the rest settle before the first edge at 1 ns.
.ic v(vdd)=0.7 v(vddp)=0.7 v(nb)=0.369 v(xbi.nbi)=0.369 v(pb)=0.293 v(xbi.pbi)=0.293 v(xbi.su)=0.7
.ic v(dn)=0 v(dnb)=0.7 v(up)=0 v(upb)=0.7
.ic v(out)=0.3443 v(lo)=0.3443 v(dump)=0.3443 v(xp.vbp)=0.4557
.ic v(xlf.vq)=0.6887 v(vm)=0.3443 v(vf)=0.3443
.tran 1p 9n uic
.control
set noaskquit
set wr_singlescale
run
wrdata pump_mm_pe10.txt i(vs) v(xp.vbp) v(out) v(dump) i(vddp)
let vsup = v(vdd)[0]
shell ../../../bin/pump_mm pump_mm_pe10.txt 1e-9 4e-9 $&vsup 4.8e-9 fine_lead10
.endc
.end
