* pump_mm_pe10 bench: cp_fine driven by PFD-like pulses at 250 MHz into its real load, the
* fine loop filter lf_fine (cal low), nb from the bias block, the dump held by a dumpbuf.
* up rises tlead = 10 ps before dn, both fall together (a PFD with a 10 ps phase error, near lock;
* expected charge I1 x 10 ps ~ 3 fC a cycle); dn is on for tov = 60 ps.
* Edges through kit buffers from PULSE sources (20 ps); reference edges at 1 and 5 ns (cut to
* 9 ns: the 13 ns form ran over 10 minutes at tt on a loaded machine).
* One pump a deck: a deck with two copies ran over 10 minutes (see the design notes).
* The control block writes the waveforms and runs meas/pump_mm, which prints the figures of
* the cycle from 4.9 ns (LABEL_q_fc, LABEL_vbp_*, LABEL_out_pk_mv, LABEL_dump_out_mv_pk,
* LABEL_power_uw) and a line for each cycle, so a start-up tail shows.
.include header.spice
.include cells.spice
.param tref=4n tov=60p tlead=10p
vdd  vdd 0 {vdd}
* own supply for the pump and its dumpbuf, to read their power
vddp vddp 0 {vdd}
* bias block: nb for the pump's sink and the dumpbuf's tail (pb unused here)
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
* load through a 0 V current sensor
vs   out lo 0
* cal low by a kit tie cell; with cal low vm carries only the off ties' leakage, so it is tied
* to the filter's own vmref (the unloaded replica divider) rather than through the vm dumpbuf
xtl  0 vdd cal TIELOx1_ASAP7_75t_R
xlf  vdd 0 lo vf vm cal vm lf_fine
* Start: the operating point of these decks does not converge (gmin and source stepping end in
* NaN; see the design notes), so the run starts from initial conditions (uic): supplies, logic
* levels and the slow nodes at their tt operating-point values from a converging one-pump
* deck (tt only); the rest settle before the first edge at 1 ns.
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
