* Ring f(I) with its taps
.include header.spice
.include cells.spice
* A pmos_lvt mirror (4 : 80) of a swept bench current feeds the ring in place of vco_src, and
* vs reads the ring current. The eight tap buffers sit on their own supply vddt, for their
* power, with the loads of the architecture, section Blocks: 20 fF lanes on 0/90/180/270, a
* divider on 45 (1 fF and a kit flip-flop toggling as a /2), and the same load on the dummies.
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
iref pd 0 10u
Npd pd pd vdd vdd pmos_lvt l=40n nfin=4
Npm vs1 pd vdd vdd pmos_lvt l=40n nfin=80
vs vs1 vr 0
xr vr 0 p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
xt0 vddt 0 p0 n0 clk0 tapbuf
xt1 vddt 0 p1 n1 clk45 tapbuf
xt2 vddt 0 p2 n2 clk90 tapbuf
xt3 vddt 0 p3 n3 clk135 tapbuf
xt4 vddt 0 n0 p0 clk180 tapbuf
xt5 vddt 0 n1 p1 clk225 tapbuf
xt6 vddt 0 n2 p2 clk270 tapbuf
xt7 vddt 0 n3 p3 clk315 tapbuf
cl0 clk0 0 {20f*cfac}
cl2 clk90 0 {20f*cfac}
cl4 clk180 0 {20f*cfac}
cl6 clk270 0 {20f*cfac}
cl1 clk45 0 {1f*cfac}
cl3 clk135 0 {1f*cfac}
cl5 clk225 0 {1f*cfac}
cl7 clk315 0 {1f*cfac}
xd1 0 vddt clk45 q1 q1 DFFHQNx1_ASAP7_75t_R
xd3 0 vddt clk135 q3 q3 DFFHQNx1_ASAP7_75t_R
xd5 0 vddt clk225 q5 q5 DFFHQNx1_ASAP7_75t_R
xd7 0 vddt clk315 q7 q7 DFFHQNx1_ASAP7_75t_R
* start from a snapshot of the running wave
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4 v(vr)=0.4
* no operating point; nodes not named start at 0
.tran 1p 6n 0 1p uic
.control
let k = 0
foreach ir 4u 6u 8u 10u 13u 16u 20u 25u
  alter iref dc=$ir
  run
  let k = k + 1
  set kk = "$&k"
  set wr_singlescale
  wrdata fi_$kk v(p0) v(n0) v(vr) i(vs) i(vddt)
  echo ibench_a_$kk = $ir
  shell ../../../bin/ring_fi fi_$kk 2.5e-9 $kk
  destroy all
end
.endc
.end
