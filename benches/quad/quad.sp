* Quadrature run, dividers as their clock loads
.include header.spice
.include @CELLS@

* supply and controls
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vb0 sb0 0 {@B0@*vdd}
Vb1 sb1 0 {@B1@*vdd}
Vb2 sb2 0 {@B2@*vdd}
Vb3 sb3 0 {@B3@*vdd}
Vb4 sb4 0 {@B4@*vdd}
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
Vc vc 0 @VC@
Vf vf 0 {vdd/2}

* oscillator
xb    vdd 0 nb pb bias@M@
xs    vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src@M@
xr    vr 0 p0 p1 p2 p3 n0 n1 n2 n3 vco_ring@M@

* taps on their own supply
xt0   vddt 0 p0 n0 clk0 tapbuf@T0@
xt45  vddt 0 p1 n1 clk45 tapbuf@T1@
xt90  vddt 0 p2 n2 clk90 tapbuf@T2@
xt135 vddt 0 p3 n3 clk135 tapbuf@T3@
xt180 vddt 0 n0 p0 clk180 tapbuf@T4@
xt225 vddt 0 n1 p1 clk225 tapbuf@T5@
xt270 vddt 0 n2 p2 clk270 tapbuf@T6@
xt315 vddt 0 n3 p3 clk315 tapbuf@T7@

* lanes
Cl0   clk0   0 {20f*cfac}
Cl90  clk90  0 {20f*cfac}
Cl180 clk180 0 {20f*cfac}
Cl270 clk270 0 {20f*cfac}

* dividers' clocks
* A divider's clock input takes 0.43 fF's charge a cycle (taps' power, seed 1, 4.4 GHz). The
* dividers load only the taps that the lanes' figures leave out.
Cd45  clk45  0 0.43f
Cd135 clk135 0 0.43f
Cd225 clk225 0 0.43f
Cd315 clk315 0 0.43f

* wire loads
Cwvr  vr     0 {0.15f*wire}
Cwp0  p0     0 {0.15f*wire}
Cwp1  p1     0 {0.15f*wire}
Cwp2  p2     0 {0.15f*wire}
Cwp3  p3     0 {0.15f*wire}
Cwn0  n0     0 {0.15f*wire}
Cwn1  n1     0 {0.15f*wire}
Cwn2  n2     0 {0.15f*wire}
Cwn3  n3     0 {0.15f*wire}
Cw45  clk45  0 {0.15f*wire}
Cw135 clk135 0 {0.15f*wire}
Cw225 clk225 0 {0.15f*wire}
Cw315 clk315 0 {0.15f*wire}

* start: from rest with a kick, or from a running state
@START@

.save v(clk0) v(clk90) v(clk180) v(clk270) i(Vddt)
.control
tran 2p @TSTOP@ 0 2p
set wr_singlescale
wrdata @OUT@ v(clk0) v(clk90) v(clk180) v(clk270) i(Vddt)
echo "quad_done = 1"
.endc
.end
