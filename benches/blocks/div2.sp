* Divide-by-16 chain
* Four div2 in series at the highest and lowest input rate, with reset (the architecture,
* section Blocks). 7 GHz is 1.2 x the ring's highest frequency with margin (design point ss,
* 125 C, wire 2). At 3.2 GHz the last stage runs at 200 MHz, below the 225 MHz reference.
* Each run counts edges from 1 ns to tl, holds reset from tl to th while in toggles, and
* counts again after th. Reset holds every out high, so fdiv first rises on the 16th input
* edge after the release, and each run goes on for 16 input periods plus 0.5 ns of ripple.
.include header.spice
.include cells.spice
* Raise abstol to 10 pA. The kit cell netlists hold 1e-5 ohm resistors, and at 1 pA Newton
* cannot meet the current tolerance through them (design notes). 10 pA is far below any
* current that sets a logic edge here.
.option abstol=1e-11
.option klu
.param fin=7e9
.param tin={1/fin}
.param tl={1n+50*tin}
.param th={tl+1n}
* supply ramp from 0, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
* tap-like clock through a kit buffer
Vin sin 0 PULSE(0 {vdd} 400p 15p 15p {tin/2-15p} {tin})
xbi vss vdd sin in BUFx4_ASAP7_75t_R
Vrst srst 0 PWL(0 0 300p 0 320p {vdd} {tl} {vdd} {tl+20p} 0 {th} 0 {th+20p} {vdd})
xbr vss vdd srst rstb BUFx2_ASAP7_75t_R
x1 vdd vss rstb in o1 ob1 div2
x2 vdd vss rstb o1 o2 ob2 div2
x3 vdd vss rstb o2 o3 ob3 div2
x4 vdd vss rstb o3 o4 ob4 div2
* last stage load: PFD fb clock and logic (~5 fF)
xlf vss vdd o4 vdd vdd vdd lq DFFASRHQNx1_ASAP7_75t_R
Clog o4 vss {5f*cfac}
.control
save v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
* 2.8 ps in both runs: 50 steps an input cycle at 7 GHz, 112 at 3.2 GHz. At 3 ps the
* 3.2 GHz run stopped at ff -40 C with the step collapsed in the input buffer.
* run 1: 7 GHz, tl = 8.143 ns, th = 9.143 ns
tran 2.8p 12n 0 2.8p uic
wrdata div_max.txt v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
shell ../../../bin/div_meas div_max.txt $&vddc 1e-9 8.143e-9 9.143e-9 max
* run 2: 3.2 GHz, tl = 16.625 ns, th = 17.625 ns
alterparam fin=3.2e9
reset
save v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
tran 2.8p 23.2n 0 2.8p uic
wrdata div_min.txt v(in) v(rstb) v(o1) v(o2) v(o3) v(o4) v(ob4)
shell ../../../bin/div_meas div_min.txt $&vddc 1e-9 16.625e-9 17.625e-9 min
.endc
.csparam vddc={vdd}
.end
