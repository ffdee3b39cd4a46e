* loop_behav: the dolmen-clock loop closed on behavioural blocks (first closing of the loop), with
* the transistor-switch filters lf_fine and lf_coarse from circuits/ and the top level wiring
* circuits/dolmen_top.sp. A block is swapped for its transistor version by including
* circuits/NAME.sp in place of NAME.sp below. Preset codes and voltages (band 16, vc = vf = vm),
* the oscillator at 4.0 GHz, a 250 MHz reference whose first compared edge leads the divider's by
* ~200 ps (fdiv late: the kick), run for 1.2 us (300 reference cycles).
* Run from a folder two levels below the repository (build/behav/CORNER), holding header.spice:
*   mkdir -p build/behav/tt && cd build/behav/tt && ../../../benches/corner.sh tt > header.spice \
*   && SPICE_USERINIT_DIR=../../spice ngspice -b ../../../benches/behav/loop_behav.sp > run.log
* It writes loop.dat (wrdata: time/value pairs of refb, fdiv, vf, vc) and runs build/bin/loopmeas
* on it, which prints the figures (kick_ps, residual_ps, ...) and loop_cycles.dat.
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
* The kit cells' netlists carry 1e-5 ohm resistors; with a kit buffer's output held low, their
* currents never converge to ngspice's default 1 pA and the time step collapses (design notes,
* "lf_fine, lf_coarse, behavioural loop"). 10 pA is still 1e-6 of the smallest pump current.
.option abstol=1e-11
.csparam vddv={vdd}
.param fref=250e6
.param tref={1/fref}
* first reference edge. The divider's reset is released at 1.9 ns, before the tap's edge at
* 2.03 ns; every stage starts high, so fdiv first rises on the 16th tap edge, at 5.80 ns. The
* second reference edge, at 5.62 ns at refb, gives the kick of ~ +180 ps; pump_en rises between
* the first two reference edges, so the first is not compared.
.param tref0=1.60n
.param ten=3.6n
.param tdr=1.9n
vsup vdd 0 {vdd}
* the reference: 20 ps edges through a kit buffer (a real source impedance)
vref refsrc 0 pulse(0 {vdd} {tref0-10p} 20p 20p {tref/2-20p} {tref})
xbref 0 vdd refsrc ref_in BUFx2_ASAP7_75t_R
* the logic's outputs through kit buffers: band 16 (band4 high; band3..band0 and cal low, from one
* shared buffer: static levels), pump_en and div_rstb rise at ten and tdr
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
* the lanes: 20 fF each on the four quadrature clocks; the logic's inputs
cl0   clk0   0 20f
cl90  clk90  0 20f
cl180 clk180 0 20f
cl270 clk270 0 20f
clr   refb   0 2f
clf   fdiv   0 2f
clp   phase_ok 0 2f
* presets: vc at mid-rail (vq/2: vq is vdd less 1.6 %), the oscillator started at phase 0
.ic v(xtop.vc)={0.5*vdd*0.9838} v(xtop.xring.x)=1 v(xtop.xring.y)=0
.tran 1p 1.2u 0 2p
.control
set noaskquit
run
wrdata loop.dat v(refb) v(fdiv) v(xtop.vf) v(xtop.vc)
shell ../../bin/loopmeas loop.dat $&vddv 0 loop_cycles.dat
.endc
.end
