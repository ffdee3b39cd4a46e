* Oscillator source DC table, whole rail
* As dc.sp, with vc and vf each swept 0 to vdd in 14 steps (the other at vdd/2, on both grids)
* and vr from 0.15 to 0.55 V. meas/osc sums the two into tune3.dat, and dxw<k> holds both
* controls at a rail (bands 0, 16, 31) to check that sum.
* Every crossing with the ring's load line lay within 0.225 to 0.475 V in the model bench's six
* tables (tt, ss, ff and 50 K away), and meas/osc fails on one outside the sweep.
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
let step = vdv / 14
let stop = vdv + step / 2
set svm = "$&vm"
set sstep = "$&step"
set sstop = "$&stop"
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
  dc Vc 0 $sstop $sstep Vr 0.15 0.5501 0.025
  let iout = i(Vr)
  wrdata dcw$code v(vr) v(vc) iout
  dc Vf 0 $sstop $sstep Vr 0.15 0.5501 0.025
  let iout = i(Vr)
  wrdata dfw$code v(vr) v(vf) iout
  setplot op1
end
* both controls at a rail, bands 0, 16 and 31
* dxw<4 band + 2 c + f>, with c and f 0 for 0 V and 1 for vdd
foreach code 0 16 31
  let rest = $code
  foreach k 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lv = bit*vdv
    set slv = "$&lv"
    alter Vb$k dc=$slv
  end
  foreach c 0 1
    foreach f 0 1
      let vcv = $c*vdv
      let vfv = $f*vdv
      set sc = "$&vcv"
      set sf = "$&vfv"
      alter Vc dc=$sc
      alter Vf dc=$sf
      dc Vr 0.15 0.5501 0.025
      let iout = i(Vr)
      let bandv = 0*v(vr) + $code
      let idx = 4*$code + 2*$c + $f
      set sidx = "$&idx"
      wrdata dxw$sidx v(vc) v(vf) bandv iout
      setplot op1
    end
  end
end
echo "osc_dcw_done = 1"
.endc
.end
