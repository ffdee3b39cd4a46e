* pump_mm bench: both pumps driven by PFD-like pulses at 250 MHz (both on for 60 ps at every
* reference edge), each dump held by its own dumpbuf, each pump into its load: fine into
* 6.7 kohm to a 0.35 V node (the fine filter's mid-rail point) with 1 pF; coarse into 60 pF.
* Copy A: up and dn equally long (the static offset: net charge per cycle). Copy B: up leads
* by 10 ps (a phase error; the expected charge is I x 10 ps). Edges through kit buffers.
.include header.spice
.include cells.spice
.param tref=4n tov=60p tlead=10p
vdd  vdd 0 {vdd}
* separate supplies for the pumps and their dumpbufs in copy A, to read their power
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}
ib   vdd nb 10u
Nbr  nb nb 0 0 nmos_lvt l=40n nfin=2
* PFD-like pulses (ideal stimulus through kit buffers): first edge at 1 ns, 20 ps edges
vua  sua 0 pulse(0 {vdd} 1n 20p 20p {tov} {tref})
vuba suba 0 pulse({vdd} 0 1n 20p 20p {tov} {tref})
vda  sda 0 pulse(0 {vdd} 1n 20p 20p {tov} {tref})
vdba sdba 0 pulse({vdd} 0 1n 20p 20p {tov} {tref})
vub  sub 0 pulse(0 {vdd} {1n-tlead} 20p 20p {tov+tlead} {tref})
vubb subb 0 pulse({vdd} 0 {1n-tlead} 20p 20p {tov+tlead} {tref})
xb1  0 vdd sua  ua  BUFx2_ASAP7_75t_R
xb2  0 vdd suba uba BUFx2_ASAP7_75t_R
xb3  0 vdd sda  da  BUFx2_ASAP7_75t_R
xb4  0 vdd sdba dba BUFx2_ASAP7_75t_R
xb5  0 vdd sub  ub  BUFx2_ASAP7_75t_R
xb6  0 vdd subb ubb BUFx2_ASAP7_75t_R
* copy A, fine: out through a 0 V sensor into 6.7 kohm to 0.35 V, 1 pF to vss
xfa  vddf 0 ua uba da dba nb ofa dfa cp_fine
xbfa vddf 0 nb ofa dfa dumpbuf
vsfa ofa lfa 0
rfa  lfa mid {6.7k*rfac}
cfa  lfa 0 {1p*cfac}
vmid mid 0 0.35
* copy A, coarse: 60 pF from 0.35 V
xca  vddc 0 ua uba da dba nb oca dca cp_coarse
xbca vddc 0 nb oca dca dumpbuf
vsca oca lca 0
cca  lca 0 {60p*cfac} ic=0.35
* copy B: up leads by tlead
xfb  vdd 0 ub ubb da dba nb ofb dfb cp_fine
xbfb vdd 0 nb ofb dfb dumpbuf
vsfb ofb lfb 0
rfb  lfb mid {6.7k*rfac}
cfb  lfb 0 {1p*cfac}
xcb  vdd 0 ub ubb da dba nb ocb dcb cp_coarse
xbcb vdd 0 nb ocb dcb dumpbuf
vscb ocb lcb 0
ccb  lcb 0 {60p*cfac} ic=0.35
.ic v(lfa)=0.35 v(lfb)=0.35 v(lca)=0.35 v(lcb)=0.35
.tran 1p 17n
.control
set noaskquit
run
* charge per cycle, averaged over cycles 3 and 4 (8.9 ns to 16.9 ns), in fC
meas tran qfa integ i(vsfa) from=8.9n to=16.9n
meas tran qca integ i(vsca) from=8.9n to=16.9n
meas tran qfb integ i(vsfb) from=8.9n to=16.9n
meas tran qcb integ i(vscb) from=8.9n to=16.9n
let fine_q_equal_fc = qfa/2*1e15
let coarse_q_equal_fc = qca/2*1e15
let fine_q_lead10_fc = qfb/2*1e15
let coarse_q_lead10_fc = qcb/2*1e15
echo "fine_q_equal_fc = $&fine_q_equal_fc"
echo "coarse_q_equal_fc = $&coarse_q_equal_fc"
echo "fine_q_lead10_fc = $&fine_q_lead10_fc"
echo "coarse_q_lead10_fc = $&coarse_q_lead10_fc"
* dump-to-out excursion of copy A during the pulses
let ddfa = abs(v(dfa)-v(ofa))*1e3
let ddca = abs(v(dca)-v(oca))*1e3
meas tran fine_dump_out_mv_pk max ddfa from=8.9n to=16.9n
meas tran coarse_dump_out_mv_pk max ddca from=8.9n to=16.9n
* power of copy A (pump and its dumpbuf)
meas tran ifa avg i(vddf) from=8.9n to=16.9n
meas tran ica avg i(vddc) from=8.9n to=16.9n
meas tran vsup avg v(vddf) from=8.9n to=16.9n
let fine_power_uw = -ifa*vsup*1e6
let coarse_power_uw = -ica*vsup*1e6
echo "fine_power_uw = $&fine_power_uw"
echo "coarse_power_uw = $&coarse_power_uw"
.endc
.end
