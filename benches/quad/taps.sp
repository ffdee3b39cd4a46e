* Tap trip points of one draw
.include header.spice
.include @CELLS@

* The coupling capacitors leave each tap's gates at its replica's trip point, whatever the
* inputs, and the latches are set one way so that Newton finds the operating point.
Vddt vddt 0 {vdd}
Vi in 0 0.1
Vib inb 0 0.4
xt0   vddt 0 in inb o0 tapbuf@T0@
xt45  vddt 0 in inb o1 tapbuf@T1@
xt90  vddt 0 in inb o2 tapbuf@T2@
xt135 vddt 0 in inb o3 tapbuf@T3@
xt180 vddt 0 in inb o4 tapbuf@T4@
xt225 vddt 0 in inb o5 tapbuf@T5@
xt270 vddt 0 in inb o6 tapbuf@T6@
xt315 vddt 0 in inb o7 tapbuf@T7@
.nodeset v(xt0.x)=0 v(xt0.y)=@VDD@ v(xt0.u)=@VDD@ v(xt0.w)=0
.nodeset v(xt45.x)=0 v(xt45.y)=@VDD@ v(xt45.u)=@VDD@ v(xt45.w)=0
.nodeset v(xt90.x)=0 v(xt90.y)=@VDD@ v(xt90.u)=@VDD@ v(xt90.w)=0
.nodeset v(xt135.x)=0 v(xt135.y)=@VDD@ v(xt135.u)=@VDD@ v(xt135.w)=0
.nodeset v(xt180.x)=0 v(xt180.y)=@VDD@ v(xt180.u)=@VDD@ v(xt180.w)=0
.nodeset v(xt225.x)=0 v(xt225.y)=@VDD@ v(xt225.u)=@VDD@ v(xt225.w)=0
.nodeset v(xt270.x)=0 v(xt270.y)=@VDD@ v(xt270.u)=@VDD@ v(xt270.w)=0
.nodeset v(xt315.x)=0 v(xt315.y)=@VDD@ v(xt315.u)=@VDD@ v(xt315.w)=0

.control
op
set wr_singlescale
wrdata @OUT@ v(xt0.vb) v(xt45.vb) v(xt90.vb) v(xt135.vb) v(xt180.vb) v(xt225.vb) v(xt270.vb) v(xt315.vb)
echo "quad_taps_done = 1"
.endc
.end
