* Divider input load
* Three kit buffers on their own supplies drive a 4 GHz clock: one unloaded, one into a div2
* held in reset (a top-level dummy), one into the divider's running first stage. The charge
* each loaded buffer draws a cycle beyond the unloaded one is the input's load.
.include header.spice
.include cells.spice
.option abstol=1e-11
.param fin=4e9
.param tin={1/fin}
Vdd vdd 0 PWL(0 0 200p {vdd})
Vs0 vs0 0 PWL(0 0 200p {vdd})
Vs1 vs1 0 PWL(0 0 200p {vdd})
Vs2 vs2 0 PWL(0 0 200p {vdd})
Vss vss 0 0

* clock and reset
Vin sin 0 PULSE(0 {vdd} 400p 15p 15p {tin/2-15p} {tin})
Vrst srst 0 PWL(0 0 300p 0 320p {vdd})
xbr vss vdd srst rstb BUFx2_ASAP7_75t_R

* unloaded, dummy, first stage
xb0 vss vs0 sin c0 BUFx4_ASAP7_75t_R
xb1 vss vs1 sin c1 BUFx4_ASAP7_75t_R
xb2 vss vs2 sin c2 BUFx4_ASAP7_75t_R
xd  vdd vss vss c1 dm dmb div2
x1  vdd vss rstb c2 o1 ob1 div2
x2  vdd vss rstb o1 o2 ob2 div2

.tran 0.5p 3.4n 0 0.5p uic
.control
run
meas tran i0 avg i(Vs0) from=1.4n to=3.4n
meas tran i1 avg i(Vs1) from=1.4n to=3.4n
meas tran i2 avg i(Vs2) from=1.4n to=3.4n
let q_dummy_fc = -(i1 - i0) * 2n / 8 * 1e15
let q_stage1_fc = -(i2 - i0) * 2n / 8 * 1e15
let c_dummy_ff = q_dummy_fc / $&vddc
let c_stage1_ff = q_stage1_fc / $&vddc
print q_dummy_fc q_stage1_fc c_dummy_ff c_stage1_ff
.endc
.csparam vddc={vdd}
.end
