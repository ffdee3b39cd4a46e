* Ring ISF by charge kicks
* The real bias, source, ring and taps at 4.0 GHz with vf at mid-rail. kicks.spice adds short
* triangular current pulses into one ring node.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
xb vdd 0 nb pb bias

* band bits and controls
Vb0 sb0 0 @B0@
Vb1 sb1 0 @B1@
Vb2 sb2 0 @B2@
Vb3 sb3 0 @B3@
Vb4 sb4 0 @B4@
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
Vc vc 0 @VC@
Vf vf 0 @VF@

* oscillator and taps
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src
xr vr 0 p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
xt0 vdd 0 p0 n0 clk0 tapbuf
xt1 vdd 0 p1 n1 clk45 tapbuf
xt2 vdd 0 p2 n2 clk90 tapbuf
xt3 vdd 0 p3 n3 clk135 tapbuf
xt4 vdd 0 n0 p0 clk180 tapbuf
xt5 vdd 0 n1 p1 clk225 tapbuf
xt6 vdd 0 n2 p2 clk270 tapbuf
xt7 vdd 0 n3 p3 clk315 tapbuf

* lanes 20 fF, divider loads elsewhere
Cl0 clk0 0 {20f*cfac}
Cl2 clk90 0 {20f*cfac}
Cl4 clk180 0 {20f*cfac}
Cl6 clk270 0 {20f*cfac}
Cl1 clk45 0 {2f*cfac}
Cl3 clk135 0 {2f*cfac}
Cl5 clk225 0 {2f*cfac}
Cl7 clk315 0 {2f*cfac}

.include kicks.spice
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4
.control
set wr_vecnames
* 200 steps a cycle up to 4.03 GHz
tran 1.24p @TSTOP@ 0 1.24p
wrdata @OUT@ v(p0) v(n0) v(vr) v(p1) v(p2) v(p3) v(n1) v(n2) v(n3)
echo "isf_done = 1"
.endc
.end
