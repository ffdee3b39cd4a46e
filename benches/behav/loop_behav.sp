* Behavioural loop
* The loop closed on behavioural blocks, with the transistor filters and top level from
* circuits/. Include circuits/NAME.sp in place of NAME.sp to swap in a transistor block. It
* starts from band 16, vc = vf = vm and 4.0 GHz, with the first compared reference edge ~200 ps
* ahead of fdiv (the kick), and runs 1.2 us (300 cycles).
* Run it from build/behav/CORNER, which holds header.spice:
*   mkdir -p build/behav/tt && cd build/behav/tt && ../../../benches/corner.sh tt > header.spice \
*   && SPICE_USERINIT_DIR=../../spice ngspice -b ../../../benches/behav/loop_behav.sp > run.log
* build/bin/loopmeas reads the loop.dat it writes and prints the figures.
.include header.spice
.include ../../build/kit/asap7sc7p5t_R.sp
.include ../../circuits/dolmen_top.sp
.include ../../circuits/lf_fine.sp
.include ../../circuits/lf_coarse.sp
.include refbuf.sp
.include pfd.sp
.include lockdet.sp
.include bias.sp
.include cp_fine.sp
.include cp_coarse.sp
.include dumpbuf.sp
.include vco_src.sp
.include vco_ring.sp
.include tapbuf.sp
.include div2.sp
* Raise abstol to 10 pA, because with a kit buffer's output held low the 1e-5 ohm resistors
* of the kit netlists never converge at 1 pA and the step collapses (design notes, "lf_fine,
* lf_coarse, behavioural loop"). 10 pA is still 1e-6 of the smallest pump current.
.option abstol=1e-11
.csparam vddv={vdd}
.param fref=250e6
.param tref={1/fref}
* first reference edge
* The divider is released at 1.9 ns, before the tap's edge at 2.03 ns, so fdiv first rises at
* 5.80 ns. The second reference edge reaches refb at 5.62 ns, a kick of ~ +180 ps. pump_en rises
* between the first two edges, so the first is not compared.
.param tref0=1.60n
.param ten=3.6n
.param tdr=1.9n
vsup vdd 0 {vdd}
* reference through a kit buffer
vref refsrc 0 pulse(0 {vdd} {tref0-10p} 20p 20p {tref/2-20p} {tref})
xbref 0 vdd refsrc ref_in BUFx2_ASAP7_75t_R
* logic outputs: band 16, pump_en, div_rstb
vb4 b4s 0 {vdd}
vlo los 0 0
vpe pes 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
vdr drs 0 pwl(0 0 {tdr} 0 {tdr+20p} {vdd})
xblo 0 vdd los lo BUFx2_ASAP7_75t_R
xbb4 0 vdd b4s band4 BUFx2_ASAP7_75t_R
xbpe 0 vdd pes pump_en BUFx2_ASAP7_75t_R
xbdr 0 vdd drs div_rstb BUFx2_ASAP7_75t_R
xtop vdd 0 ref_in lo lo lo lo band4 lo pump_en div_rstb
+ clk0 clk90 clk180 clk270 refb fdiv phase_ok dolmen_top
* lanes and logic inputs
cl0   clk0   0 20f
cl90  clk90  0 20f
cl180 clk180 0 20f
cl270 clk270 0 20f
clr   refb   0 2f
clf   fdiv   0 2f
clp   phase_ok 0 2f
* vc at vq/2, oscillator at phase 0
.ic v(xtop.vc)={0.5*vdd*0.9838} v(xtop.xring.x)=1 v(xtop.xring.y)=0
.tran 1p 1.2u 0 2p
.control
set noaskquit
run
wrdata loop.dat v(refb) v(fdiv) v(xtop.vf) v(xtop.vc)
shell ../../bin/loopmeas loop.dat $&vddv 0 loop_cycles.dat
.endc
.end
