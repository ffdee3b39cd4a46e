* loop: the whole dolmen-clock loop on transistors at one corner, from preset codes and voltages,
* with a phase kick at the PFD, run until settled. benches/run.sh fills the @...@ fields from the
* oscillator bench of the same call (band code, coarse voltage) and from the divider's start.
.include header.spice
.include cells.spice
.include dolmen_top.sp
.param fref=250e6
.param tref={1/fref}
* the supply rises in 0.5 ns from 0 (a power-up: see the presets below)
vsup vdd 0 pwl(0 0 0.5n {vdd})
* the reference: a 250 MHz source with 20 ps edges through a kit buffer (a real source impedance)
vref refsrc 0 pulse(0 {vdd} @TREF0@ 20p 20p {tref/2-20p} {tref})
xbref 0 vdd refsrc ref_in BUFx2_ASAP7_75t_R
* the logic's outputs: the band code and cal are static here, each through 1 kohm (a gate's output
* resistance); pump_en and div_rstb have edges, each through a kit buffer. The divider's reset is
* released at 1 ns; pump_en rises between two reference edges (see benches/run.sh).
vb0 b0s 0 {@B0@*vdd}
vb1 b1s 0 {@B1@*vdd}
vb2 b2s 0 {@B2@*vdd}
vb3 b3s 0 {@B3@*vdd}
vb4 b4s 0 {@B4@*vdd}
vcal cals 0 0
rcal cals cal 1k
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k
rb3 b3s band3 1k
rb4 b4s band4 1k
vpe pes 0 pwl(0 0 @TEN@ 0 {@TEN@+20p} {vdd})
vdr drs 0 pwl(0 0 @TDR@ 0 {@TDR@+20p} {vdd})
xbpe 0 vdd pes pump_en BUFx2_ASAP7_75t_R
xbdr 0 vdd drs div_rstb BUFx2_ASAP7_75t_R
xtop vdd 0 ref_in band0 band1 band2 band3 band4 cal pump_en div_rstb
+ clk0 clk90 clk180 clk270 refb fdiv phase_ok dolmen_top
* the lanes: 20 fF each on the four quadrature clocks; the logic's inputs
cl0   clk0   0 20f
cl90  clk90  0 20f
cl180 clk180 0 20f
cl270 clk270 0 20f
clr   refb   0 2f
clf   fdiv   0 2f
clp   phase_ok 0 2f
* presets (ic.spice, written by prep.sp in the same call): the slow nodes at their operating
* points at this corner (bias gate lines, the RC copy of vdd, the mid-rail dividers and the fine
* filter), and the coarse control where the oscillator bench puts 16 x fref in this band with the
* fine control at mid-rail. Every other node starts at 0 V with the supply ramping up: the kit cells'
* netlists keep ngspice's operating point from converging on the whole loop (design notes).
.include ic.spice
* KLU: the loop's matrix is large and sparse. The maximum step, 2 ps (125 steps a ring cycle), is
* the largest with which the ring's start-up ran through at tt and ss: at 3 and 4 ps the step
* collapsed to 1e-24 s within the first 7 ns at tt, and at 2 ps it still does at ff (design notes).
.option klu
.tran 1p @TSTOP@ 0 2p uic
.control
set noaskquit
run
wrdata loop.dat v(refb) v(fdiv) v(xtop.vf) v(xtop.vc) v(phase_ok)
meas tran i_vdd avg i(vsup) from=@TPWR0@ to=@TSTOP@
let power_mw = -1000 * i_vdd * @VDD@
print power_mw
.endc
.end
