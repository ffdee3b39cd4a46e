* div2 bench: four div2 in series (/16) at the highest and the lowest input rate, with reset
* (the architecture, section Blocks). Run 1: 7 GHz in (1.2 x the ring's highest frequency with
* margin; the design point is ss, 125 C, wire 2). Run 2: 3.2 GHz in (the lowest rate: the last
* stage then runs at 200 MHz out, below the 225 MHz reference), holding state at the corner's
* temperature. Each run: reset low to 0.3 ns; count window 1 ns .. tl (three periods of the
* last stage); reset low again from tl to th while in keeps toggling; count again after th.
* Reset holds every out high, so fdiv first rises on the 16th input edge after the release: each
* run goes on for 16 input periods after th, and 0.5 ns for the ripple through the four stages.
.include header.spice
.include cells.spice
* the kit cell netlists hold 1e-5 ohm resistors: at the default abstol (1 pA) Newton cannot meet
* the current tolerance through them and the step collapses (design notes); 10 pA is far below
* any current that sets a logic edge here
.option abstol=1e-11
.param fin=7e9
.param tin={1/fin}
.param tl={1n+50*tin}
.param th={tl+1n}
* supply ramps up from 0 (the run starts from all nodes at 0, uic: no operating point)
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
* tap-like clock: ideal pulse through a kit buffer (real edges and source impedance)
Vin sin 0 PULSE(0 {vdd} 400p 15p 15p {tin/2-15p} {tin})
xbi vss vdd sin in BUFx4_ASAP7_75t_R
Vrst srst 0 PWL(0 0 300p 0 320p {vdd} {tl} {vdd} {tl+20p} 0 {th} 0 {th+20p} {vdd})
xbr vss vdd srst rstb BUFx2_ASAP7_75t_R
x1 vdd vss rstb in o1 ob1 div2
x2 vdd vss rstb o1 o2 ob2 div2
x3 vdd vss rstb o2 o3 ob3 div2
x4 vdd vss rstb o3 o4 ob4 div2
* last stage load: the PFD's fb flip-flop clock pin and the logic (~5 fF)
xlf vss vdd o4 vdd vdd vdd lq DFFASRHQNx1_ASAP7_75t_R
Clog o4 vss {5f*cfac}
.control
* run 1: 7 GHz; tl = 1n + 50/7 GHz = 8.143 ns, th = 9.143 ns
tran 0.5p 12n 0 0.5p uic
wrdata div_max.txt v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
shell ../../../bin/div_meas div_max.txt $&vddc 1e-9 8.143e-9 9.143e-9 max
* run 2: 3.2 GHz; tl = 1n + 50/3.2 GHz = 16.625 ns, th = 17.625 ns
alterparam fin=3.2e9
reset
tran 0.5p 23.2n 0 0.5p uic
wrdata div_min.txt v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
shell ../../../bin/div_meas div_min.txt $&vddc 1e-9 16.625e-9 17.625e-9 min
.endc
.csparam vddc={vdd}
.end
