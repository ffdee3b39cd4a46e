* Behavioural ring
* An ideal quadrature oscillator at f = v(vr) x 10 GHz/V:
*   dx/dt = -w y + a (1 - x^2 - y^2) x,   dy/dt = w x + a (1 - x^2 - y^2) y,   w = 2 pi f
* with a = 2e9 /s holding the amplitude at 1 V. p_k = vsw/2 (1 + tanh(8 sin(theta - k pi/4)))
* and n_k is its complement, so each pair crosses exactly at k x 45 deg. vsw = 0.5 V, the
* ring's swing.
* These edges are sharper than the 2 ps time step, so the loop's phase error comes out in 2 ps
* steps (design notes, "lf_fine, lf_coarse, behavioural loop").
* Start it with .ic on x (v(xring.x) = 1), as the transistor ring starts in its running mode.
.subckt vco_ring vr vss p0 p1 p2 p3 n0 n1 n2 n3
.param vsw = 0.5
Bx  vss x  i = 1p * ( -6.283185307e10*v(vr,vss)*v(y,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss) )
Cx  x   vss 1p
By  vss y  i = 1p * (  6.283185307e10*v(vr,vss)*v(x,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss) )
Cy  y   vss 1p
* r = 1 in steady state
Bp0 p0 vss v = 0.5*vsw*(1 + tanh(8*( v(y,vss)*1 - v(x,vss)*0 )))
Bp1 p1 vss v = 0.5*vsw*(1 + tanh(8*( v(y,vss)*0.70710678 - v(x,vss)*0.70710678 )))
Bp2 p2 vss v = 0.5*vsw*(1 + tanh(8*( v(y,vss)*0 - v(x,vss)*1 )))
Bp3 p3 vss v = 0.5*vsw*(1 + tanh(8*( -v(y,vss)*0.70710678 - v(x,vss)*0.70710678 )))
Bn0 n0 vss v = 0.5*vsw*(1 - tanh(8*( v(y,vss)*1 - v(x,vss)*0 )))
Bn1 n1 vss v = 0.5*vsw*(1 - tanh(8*( v(y,vss)*0.70710678 - v(x,vss)*0.70710678 )))
Bn2 n2 vss v = 0.5*vsw*(1 - tanh(8*( v(y,vss)*0 - v(x,vss)*1 )))
Bn3 n3 vss v = 0.5*vsw*(1 - tanh(8*( -v(y,vss)*0.70710678 - v(x,vss)*0.70710678 )))
.ends vco_ring
