* Oscillator source DC table
* The real bias and vco_src with vr held over 0.2-0.65 V (the architecture, section Benches).
* For every band the current into vr is swept over vr x vc (vc 0.2-0.5 V, vf at vdd/2) and
* over vr x vf (vf at vdd/2 +-0.05 V, vc at vdd/2). Band bits come from bench sources through
* 1 kohm.
* Sweep vr as the outer loop, because with vr inner its jump back from 0.65 to 0.2 V lost the
* operating point at ss -40 C.
* The source's current is nearly linear in vr, so 50 mV steps give the ring's meeting point to
* 0.005 % of Kc against 25 mV, at half the points.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
xb vdd 0 nb pb bias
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
Vc vc 0 {vdd/2}
Vf vf 0 {vdd/2}
Vr vr 0 0.4
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src
* 500 iterations a point, because with the bias's start-up switch the return to vr = 0.2 V did
* not converge in 50 at ss -40 C
.option itl2=500
.control
op
let vm = v(vc)
let vdv = v(vdd)
let flo = vm - 0.05
let fhi = vm + 0.0501
set svm = "$&vm"
set sflo = "$&flo"
set sfhi = "$&fhi"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach k 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lv = bit*vdv
    set slv = "$&lv"
    alter Vb$k dc=$slv
  end
  alter Vc dc=$svm
  alter Vf dc=$svm
  dc Vc 0.2 0.5001 0.025 Vr 0.2 0.6501 0.05
  let iout = i(Vr)
  wrdata dc$code v(vr) v(vc) iout
  dc Vf $sflo $sfhi 0.025 Vr 0.2 0.6501 0.05
  let iout = i(Vr)
  wrdata df$code v(vr) v(vf) iout
  setplot op1
end
echo "osc_dc_done = 1"
.endc
.end
