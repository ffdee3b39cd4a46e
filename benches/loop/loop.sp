* Loop
* benches/run.sh fills the @...@ fields for each run: the oscillator alone, the settling run
* with a behavioural oscillator and divider, or the whole transistor deck.
.include header.spice
.include cells.spice
@BEHAV@
.include dolmen_top.sp
.param fref=250e6
.param tref={1/fref}

* supply up, presets at their operating point
vsup vdd 0 {vdd}

* reference through a kit buffer
vref refsrc 0 pulse(0 {vdd} @TREF0@ 20p 20p {tref/2-20p} {tref})
xbref 0 vdd refsrc ref_in BUFx2_ASAP7_75t_R

* logic outputs
* pump_en and div_rstb rise on one refb edge, as the sequencer raises them.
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

* lanes and logic inputs
cl0   clk0   0 20f
cl90  clk90  0 20f
cl180 clk180 0 20f
cl270 clk270 0 20f
clr   refb   0 2f
clf   fdiv   0 2f
clp   phase_ok 0 2f
@EXTRA@

* presets from this call's ic.spice
.ic v(vdd)=@VDD@
.include ic.spice

* Save only what is written, because a whole deck saved at every node takes gigabytes.
.save @SAVE@ i(vsup)
.option klu
.tran 1p @TSTOP@ 0 @TMAX@ uic
.control
set noaskquit
run
wrdata @OUT@ @SAVE@
meas tran i_vdd avg i(vsup) from=@TPWR0@ to=@TSTOP@
let power_mw = -1000 * i_vdd * @VDD@
print power_mw
.endc
.end
