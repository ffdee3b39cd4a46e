* Quadrature bench source current
.include header.spice
.include @CELLS@

* supply, controls, vr held
Vdd vdd 0 {vdd}
Vb0 sb0 0 0
Vb1 sb1 0 0
Vb2 sb2 0 0
Vb3 sb3 0 0
Vb4 sb4 0 0
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
Vc vc 0 0.35
Vf vf 0 {vdd/2}
Vr vr 0 0.4

xb vdd 0 nb pb bias@M@
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src@M@

* 500 iterations a point, as the osc bench's DC sweep
.option itl2=500
.control
op
let vdv = v(vdd)
foreach code @CODES@
  let rest = $code
  foreach k 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lv = bit*vdv
    set slv = "$&lv"
    alter Vb$k dc=$slv
  end
  dc Vc 0.2 0.5001 0.025
  let bandv = 0*v(vc) + $code
  let iout = i(Vr)
  set wr_singlescale
  wrdata @OUT@$code bandv iout
  setplot op1
end
echo "quad_source_done = 1"
.endc
.end
