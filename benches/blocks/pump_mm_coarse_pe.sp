* pump_mm_coarse_pe bench: cp_coarse driven by PFD-like pulses at 250 MHz into its real load, the
* coarse capacitor (60 pF), nb from the bias block, the dump held by a dumpbuf.
* up rises tlead = 100 ps before dn, both fall together (a PFD with a 100 ps phase error;
* expected charge I2 x 100 ps ~ 3 fC a cycle); dn is on for tov = 60 ps.
* Edges through kit buffers from PULSE sources (20 ps); reference edges at 1, 5 and 9 ns.
* One pump a deck: a deck with two copies ran over 10 minutes (see the design notes).
* The control block writes the waveforms and runs meas/pump_mm, which prints the figures of
* the cycles from 4.9 ns on (LABEL_q_fc, LABEL_vbp_*, LABEL_out_pk_mv, LABEL_dump_out_mv_pk,
* LABEL_power_uw) and a line for each cycle, so a start-up tail shows.
.include header.spice
.include cells.spice
.param tref=4n tov=60p tlead=100p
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
xp   vddp 0 up upb dn dnb nb out dump cp_coarse
xbp  vddp 0 nb out dump dumpbuf
* load through a 0 V current sensor
vs   out lo 0
cc   lo 0 {60p*cfac}
* Start: the operating point of these decks does not converge (gmin and source stepping end in
* NaN; see the design notes), so the run starts from initial conditions (uic): supplies, logic
* levels and the slow nodes at their tt operating-point values from a converging one-pump
* deck (tt only; vbp from the pump_start bench); the rest settle before the first edge at 1 ns.
.ic v(vdd)=0.7 v(vddp)=0.7 v(nb)=0.369 v(xbi.nbi)=0.369 v(pb)=0.293 v(xbi.pbi)=0.293 v(xbi.su)=0.7
.ic v(dn)=0 v(dnb)=0.7 v(up)=0 v(upb)=0.7
.ic v(out)=0.35 v(lo)=0.35 v(dump)=0.35 v(xp.vbp)=0.4522
.tran 1p 13n uic
.control
set noaskquit
set wr_singlescale
run
wrdata pump_mm_coarse_pe.txt i(vs) v(xp.vbp) v(out) v(dump) i(vddp)
let vsup = v(vdd)[0]
shell ../../../bin/pump_mm pump_mm_coarse_pe.txt 1e-9 4e-9 $&vsup 4.8e-9 coarse_lead100
.endc
.end
