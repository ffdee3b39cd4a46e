* Oscillator source DC table, whole rail
* As dc.sp, with vc and vf each swept 0 to vdd in 14 steps (the other at vdd/2, on both grids)
* and vr from 25 mV to vdd. meas/osc sums the two into tune3.dat, and dxw<k> holds both controls
* at a rail (bands 0, 16, 31) to check that sum. benches/osc/run.sh splits dcw and dfw by band.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
xb vdd 0 nb pb bias

* one swept source x for vr, band and grid step
* A dc command starts from zero and needs gmin stepping (about 0.6 s here), and so does every
* step of an outer sweep, which made those starts nearly all of the table's time. Each step of x
* moves one of vr, band or grid step by one, back and forth, so every point starts from the last.
* x = 480 r + y, vr = 25 mV (r + 1), y runs 0 to 479 for even r and back for odd r; y = 15 band +
* s, and the grid step is s for even bands and 14 - s for odd ones.
* Every source below reads x alone, so that a Newton step never sees a stale band or vr.
.func vrstep(x) {floor((x + 0.5)/480)}
.func yrun(x) {x - 480*vrstep(x) + (vrstep(x) - 2*floor(vrstep(x)/2))*(479 - 2*(x - 480*vrstep(x)))}
.func band(x) {floor((yrun(x) + 0.5)/15)}
.func grid(x) {yrun(x) - 15*band(x) + (band(x) - 2*floor(band(x)/2))*(14 - 2*(yrun(x) - 15*band(x)))}
.func bit(x, k) {floor((band(x) + 0.5)/k) - 2*floor((band(x) + 0.5)/(2*k))}
Vx x 0 0
Bband bandv 0 V = band(v(x))
Bb0 sb0 0 V = vdd*bit(v(x), 1)
Bb1 sb1 0 V = vdd*bit(v(x), 2)
Bb2 sb2 0 V = vdd*bit(v(x), 4)
Bb3 sb3 0 V = vdd*bit(v(x), 8)
Bb4 sb4 0 V = vdd*bit(v(x), 16)
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k

* sel 0: vc on the grid, 1: vf on the grid, 2: vc, vf and vr from vcr, vfr and vrr
Vsel sel 0 0
Vcr cr 0 0
Vfr fr 0 0
Vrr rr 0 0.4
Bvc vc 0 V = v(sel) < 0.5 ? vdd/14*grid(v(x)) : (v(sel) < 1.5 ? vdd/2 : v(cr))
Bvf vf 0 V = v(sel) < 0.5 ? vdd/2 : (v(sel) < 1.5 ? vdd/14*grid(v(x)) : v(fr))
Bvr vrs 0 V = v(sel) < 1.5 ? 0.025*(vrstep(v(x)) + 1) : v(rr)
Vr vr vrs 0
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src
* 500 iterations a point, because with the bias's start-up switch the return to vr = 0.2 V did
* not converge in 50 at ss -40 C
.option itl2=500
.control
op
let vdv = v(vdd)
let nr = floor(vdv/0.025 + 1e-6)
let xend = 480*nr - 1
set sxend = "$&xend"
set svdd = "$&vdv"
dc Vx 0 $sxend 1
let iout = i(Vr)
wrdata dcw v(vr) v(vc) iout v(bandv)
alter Vsel dc=1
dc Vx 0 $sxend 1
let iout = i(Vr)
wrdata dfw v(vr) v(vf) iout v(bandv)
* both controls at a rail, bands 0, 16 and 31
* dxw<4 band + 2 c + f>, with c and f 0 for 0 V and 1 for vdd
setplot op1
alter Vsel dc=2
foreach code 0 16 31
  let xv = 15*$code
  set sxv = "$&xv"
  alter Vx dc=$sxv
  foreach c 0 1
    foreach f 0 1
      let vcv = $c*vdv
      let vfv = $f*vdv
      set sc = "$&vcv"
      set sf = "$&vfv"
      alter Vcr dc=$sc
      alter Vfr dc=$sf
      dc Vrr 0.025 $svdd 0.025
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
