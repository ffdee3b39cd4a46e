* Behavioural oscillator with frequency noise
* benches/behav/dolmen_osc.sp with a white part (ring and source) and a part low-passed at fb
* (the bias's nb line) added to its rate, each a seeded trrandom sequence at 1 V per Hz.
.subckt dolmen_osc_behav vdd vss band0 band1 band2 band3 band4 vc vf nb div_rstb
+ clk0 clk90 clk180 clk270 fdiv f0={osc_f0} vc0={osc_vc0} vf0={osc_vf0} kc={osc_kc} kf={osc_kf}
+ ndiv=16 thrst=0.05
* frequency noise, Hz as V
Vnw  nw  vss dc 0 trrandom(2 {noise_ts} 0 {noise_sw} 0)
Vnb  nbw vss dc 0 trrandom(2 {noise_ts} 0 {noise_sb} 0)
Rnb  nbw nbl 1k
Cnb  nbl vss {1/(6.283185307*1k*noise_fb)}

* release gate
Bg   g  vss v = 0.5*(1 + tanh((v(div_rstb,vss) - 0.5*v(vdd,vss))/0.02))
Bw   w  vss v = 6.283185307e-9*(f0 + kc*(v(vc,vss) - vc0) + kf*(v(vf,vss) - vf0) + v(nw,vss) + v(nbl,vss))/ndiv

* phase state, w in 1e9 rad/s
Bx   vss x  i = 1p*( v(g,vss)*(-1e9*v(w,vss)*v(y,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
+              + (1 - v(g,vss))*1e11*({cos(thrst)} - v(x,vss)) )
Cx   x  vss 1p
By   vss y  i = 1p*( v(g,vss)*( 1e9*v(w,vss)*v(x,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))
+              + (1 - v(g,vss))*1e11*({sin(thrst)} - v(y,vss)) )
Cy   y  vss 1p

* fdiv: high for phase 0..pi, ~20 ps edges
Bo   o  vss v = v(vdd,vss)*0.5*(1 + tanh(70*v(y,vss)))
Ro   o  fdiv 1k
Co   fdiv vss 5f

* converter gate loads; lanes held low
Cgc  vc vss 2f
Cgf  vf vss 2f
Cgn  nb vss 5f
Rc0  clk0 vss 1k
Rc1  clk90 vss 1k
Rc2  clk180 vss 1k
Rc3  clk270 vss 1k
.ends dolmen_osc_behav
