* Divider delay and first edge
* Four div2 at 4.0 GHz, released in a low phase of in. meas/params traces each fdiv rise back
* to the input edge that caused it.
.include header.spice
.include cells.spice
* abstol for the kit cells' 1e-5 ohm resistors (design notes, refbuf, pfd, div2)
.option abstol=1e-11
.csparam vddc={vdd}

* supply ramp, no operating point
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0

* in rises at 0.4 + k/4 ns, rstb at 1.33 ns
Vin sin 0 PULSE(0 {vdd} 390p 20p 20p 105p 250p)
xbi vss vdd sin in BUFx4_ASAP7_75t_R
Vrst srst 0 PWL(0 0 1320p 0 1340p {vdd})
xbr vss vdd srst rstb BUFx2_ASAP7_75t_R

x1 vdd vss rstb in o1 ob1 div2
x2 vdd vss rstb o1 o2 ob2 div2
x3 vdd vss rstb o2 o3 ob3 div2
x4 vdd vss rstb o3 fdiv ob4 div2

* fdiv loads (~5 fF)
xlf vss vdd fdiv vdd vdd vdd lq DFFASRHQNx1_ASAP7_75t_R
Clog fdiv vss {5f*cfac}

.control
set noaskquit
* two fdiv rises after the release, whichever level reset leaves
* A 2 ps step moved the delay 0.4 ps from a 0.5 ps step (tt).
tran 2p 10n 0 2p uic
wrdata div.txt v(in) v(rstb) v(o1) v(o2) v(o3) v(fdiv)
echo "div_wave_done = 1"
.endc
.end
