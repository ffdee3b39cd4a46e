* Divider reset release
* The div2 bench's chain at 7 GHz, held in reset from power-up and released at eight phases
* across one input period. second_rise_periods_K is 16 when the count is right after the
* release.
.include header.spice
.include cells.spice
.option abstol=1e-11
.param fin=7e9
.param tin={1/fin}
.param k=0
* release at 1 ns plus k/8 of a period
.param trel={1n+k*tin/8}
Vdd vdd 0 PWL(0 0 200p {vdd})
Vss vss 0 0
Vin sin 0 PULSE(0 {vdd} 400p 15p 15p {tin/2-15p} {tin})
xbi vss vdd sin in BUFx4_ASAP7_75t_R
Vrst srst 0 PWL(0 0 {trel} 0 {trel+20p} {vdd})
xbr vss vdd srst rstb BUFx2_ASAP7_75t_R
x1 vdd vss rstb in o1 ob1 div2
x2 vdd vss rstb o1 o2 ob2 div2
x3 vdd vss rstb o2 o3 ob3 div2
x4 vdd vss rstb o3 o4 ob4 div2
xlf vss vdd o4 vdd vdd vdd lq DFFASRHQNx1_ASAP7_75t_R
Clog o4 vss {5f*cfac}
.control
let tin = 1/7e9
let vh = $&vddc/2
foreach kk 0 1 2 3 4 5 6 7
  alterparam k=$kk
  reset
  tran 0.5p 7.3n 0 0.5p uic
  meas tran t_rel when v(rstb)=vh rise=1
  meas tran t_o1 when v(o4)=vh rise=1 from=t_rel
  meas tran t_o2 when v(o4)=vh rise=2 from=t_rel
  let first = (t_o1 - t_rel)/tin
  let second = (t_o2 - t_o1)/tin
  echo "first_rise_periods_$kk = $&first"
  echo "second_rise_periods_$kk = $&second"
end
.endc
.csparam vddc={vdd}
.end
