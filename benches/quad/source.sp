* Quadrature bench source current
.include header.spice
.include @CELLS@

* supply, controls, vr held
Vdd vdd 0 {vdd}
Vc vc 0 0.35
Vf vf 0 {vdd/2}
Vr vr 0 0.4

* band code on one source, its bits decoded
* One nested sweep carries each band's solution into the next. A dc run a band started from
* zero and needed gmin stepping every time, 15 times the CPU.
Vband band 0 0
Bb0 sb0 0 V = vdd*(floor((v(band) + 0.5)/1) - 2*floor((v(band) + 0.5)/2))
Bb1 sb1 0 V = vdd*(floor((v(band) + 0.5)/2) - 2*floor((v(band) + 0.5)/4))
Bb2 sb2 0 V = vdd*(floor((v(band) + 0.5)/4) - 2*floor((v(band) + 0.5)/8))
Bb3 sb3 0 V = vdd*(floor((v(band) + 0.5)/8) - 2*floor((v(band) + 0.5)/16))
Bb4 sb4 0 V = vdd*(floor((v(band) + 0.5)/16) - 2*floor((v(band) + 0.5)/32))
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k

xb vdd 0 nb pb bias@M@
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src@M@

* 500 iterations a point, as the osc bench's DC sweep
.option itl2=500
.control
dc Vc 0.2 0.5001 0.025 Vband 0 31 1
let bandv = v(band)
let iout = i(Vr)
set wr_singlescale
wrdata @OUT@ bandv iout
echo "quad_source_done = 1"
.endc
.end
