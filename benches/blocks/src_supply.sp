* src_supply: supply sensitivity of the oscillator's current (the architecture, section Blocks;
* design review, fault R8). The real bias, vco_src and ring with its eight tap buffers, all on one
* vdd carrying a 10 mV pp, 100 MHz sine. vc sits on its real capacitor (60 pF to vss); vf on 1 pF
* fed through 6.7 kohm (an equal 13.4 kohm divider) from vq, the RC copy of vdd (400 ohm, 330 pF,
* as the fine filter's). Band 8: the one nearest 4.0 GHz at tt with vc and vf at mid-rail (osc bench).
* The ring current I is read at the ring's own vss pin (a bench supply source): it is the current
* that sets the frequency. Its 100 MHz component over two whole periods of the tone, over its
* mean and the tone's amplitude, gives dI/I/dV (limit 0.2 /V).
* Prints: i_ring_ua, f_ghz (from 20 ring periods), didv_per_v.
* Band bits are static: each comes from a bench source through 1 kohm (a driver's output
* resistance); a kit buffer there slows the transient tenfold and has no edge to give.
.include header.spice
.include cells.spice
.param b0=0 b1=0 b2=0 b3=1 b4=0
Vdd vdd 0 dc {vdd} sin({vdd} 5m 100meg 5n)
xb vdd 0 nb pb bias
Vb0 sb0 0 {b0*vdd}
Vb1 sb1 0 {b1*vdd}
Vb2 sb2 0 {b2*vdd}
Vb3 sb3 0 {b3*vdd}
Vb4 sb4 0 {b4*vdd}
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
* vc: the coarse capacitor, its DC from a mid-rail bench source through 100 Mohm (tau 6 ms)
Cvc vc 0 {60p*cfac}
Vcm vcm 0 {vdd/2}
Rvc vcm vc 100meg
* vf: RC copy of vdd, equal divider (6.7 kohm Thevenin) to 1 pF
Rq vdd vq {400*rfac}
Cq vq 0 {330p*cfac}
R4 vq vf {13.4k*rfac}
R5 vf 0 {13.4k*rfac}
Cvf vf 0 {1p*cfac}
Vssr vssr 0 0
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src
xr vr vssr p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
xt0 vdd 0 p0 n0 clk0 tapbuf
xt1 vdd 0 p1 n1 clk45 tapbuf
xt2 vdd 0 p2 n2 clk90 tapbuf
xt3 vdd 0 p3 n3 clk135 tapbuf
xt4 vdd 0 n0 p0 clk180 tapbuf
xt5 vdd 0 n1 p1 clk225 tapbuf
xt6 vdd 0 n2 p2 clk270 tapbuf
xt7 vdd 0 n3 p3 clk315 tapbuf
* loads: 20 fF lanes on 0/90/180/270; 2 fF (a divider stage's input) on 45 and on the dummies
Cl0 clk0 0 {20f*cfac}
Cl2 clk90 0 {20f*cfac}
Cl4 clk180 0 {20f*cfac}
Cl6 clk270 0 {20f*cfac}
Cl1 clk45 0 {2f*cfac}
Cl3 clk135 0 {2f*cfac}
Cl5 clk225 0 {2f*cfac}
Cl7 clk315 0 {2f*cfac}
* start from a running state (a snapshot of the travelling wave)
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4
.tran 1p 25n 0 1p
.control
run
let ir = i(Vssr)
let w = 2*pi*1e8
let ic = ir*cos(w*(time-5n))
let is = ir*sin(w*(time-5n))
meas tran i0 avg ir from=5n to=25n
meas tran ac integ ic from=5n to=25n
meas tran as integ is from=5n to=25n
meas tran t1 when v(p0)=0.2 rise=20
meas tran t2 when v(p0)=0.2 rise=40
let a1 = sqrt(ac^2 + as^2)*2/20n
let didv_per_v = a1/i0/5m
let i_ring_ua = i0*1e6
let f_ghz = 20/(t2-t1)/1e9
echo "i_ring_ua = $&i_ring_ua"
echo "f_ghz = $&f_ghz"
echo "didv_per_v = $&didv_per_v"
.endc
.end
