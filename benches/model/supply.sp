* Oscillator supply rejection for the model
* vr is held at the ring's mean level in the .ac, and vc, vf and vq do not follow vdd.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd} ac 1
xb vdd 0 nb pb bias

* band bits through kit buffers on vdd, as from the logic
Vs0 sb0 0 @B0@
Vs1 sb1 0 @B1@
Vs2 sb2 0 @B2@
Vs3 sb3 0 @B3@
Vs4 sb4 0 @B4@
xbb0 0 vdd sb0 b0 BUFx2_ASAP7_75t_R
xbb1 0 vdd sb1 b1 BUFx2_ASAP7_75t_R
xbb2 0 vdd sb2 b2 BUFx2_ASAP7_75t_R
xbb3 0 vdd sb3 b3 BUFx2_ASAP7_75t_R
xbb4 0 vdd sb4 b4 BUFx2_ASAP7_75t_R

* controls held
Vc vc 0 @VC@
Vf vf 0 @VF@

* source; vr held for the .ac only
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vrs vco_src
Vsrc vrs vr 0
Rrh vrs vrh 1e15
Vrh vrh 0 @VR@

* ring and taps, the taps on their own feed
xr vr 0 p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
Vtap vddt vdd 0
xt0 vddt 0 p0 n0 clk0 tapbuf
xt1 vddt 0 p1 n1 clk45 tapbuf
xt2 vddt 0 p2 n2 clk90 tapbuf
xt3 vddt 0 p3 n3 clk135 tapbuf
xt4 vddt 0 n0 p0 clk180 tapbuf
xt5 vddt 0 n1 p1 clk225 tapbuf
xt6 vddt 0 n2 p2 clk270 tapbuf
xt7 vddt 0 n3 p3 clk315 tapbuf

* loads: 20 fF lanes, 2 fF divider inputs
Cl0 clk0 0 {20f*cfac}
Cl2 clk90 0 {20f*cfac}
Cl4 clk180 0 {20f*cfac}
Cl6 clk270 0 {20f*cfac}
Cl1 clk45 0 {2f*cfac}
Cl3 clk135 0 {2f*cfac}
Cl5 clk225 0 {2f*cfac}
Cl7 clk315 0 {2f*cfac}

* start from a snapshot of the running wave, each tap's latch held for the operating point
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4
.ic v(xt0.x)=0 v(xt0.y)={vdd} v(xt0.u)={vdd} v(xt0.w)=0 v(xt1.x)=0 v(xt1.y)={vdd} v(xt1.u)={vdd} v(xt1.w)=0
.ic v(xt2.x)=0 v(xt2.y)={vdd} v(xt2.u)={vdd} v(xt2.w)=0 v(xt3.x)=0 v(xt3.y)={vdd} v(xt3.u)={vdd} v(xt3.w)=0
.ic v(xt4.x)=0 v(xt4.y)={vdd} v(xt4.u)={vdd} v(xt4.w)=0 v(xt5.x)=0 v(xt5.y)={vdd} v(xt5.u)={vdd} v(xt5.w)=0
.ic v(xt6.x)=0 v(xt6.y)={vdd} v(xt6.u)={vdd} v(xt6.w)=0 v(xt7.x)=0 v(xt7.y)={vdd} v(xt7.u)={vdd} v(xt7.w)=0

.control
save v(p0) v(n0) i(vsrc) i(vrh)

* nominal ring
tran @STEP@ 4.6n 0 @STEP@
meas tran t1 when v(p0)=v(n0) rise=3
meas tran t2 when v(p0)=v(n0) rise=15
let fnom = 12/(t2 - t1)
set sfn = "$&fnom"
destroy

* taps' vdd 10 mV up alone
alter Vtap dc = 0.01
tran @STEP@ 4.6n 0 @STEP@
meas tran t3 when v(p0)=v(n0) rise=3
meas tran t4 when v(p0)=v(n0) rise=15
let taps = (12/(t4 - t3)/$sfn - 1)/0.01
echo "supply_taps_dc_per_v = $&taps"
set staps = "$&taps"
destroy
alter Vtap dc = 0

* source current into held vr
alter Rrh = 1e-3
ac dec 10 1e3 1e8

* df/f per volt: source current times the ring's df/dI, plus the taps' term
let rejc = (i(Vsrc) + i(Vrh))*@KVR@/@F0@ + $staps
let rej = mag(rejc)
let rdeg = 180/pi*cph(rejc)
wrdata rej.dat rej rdeg
echo "supply_done = 1"
.endc
.end
