* Oscillator range edges
* The ring.sp chain at the (band, vc) points of edges.txt, with vf at mid-rail. benches/osc/edges.sh
* fills in the points.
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
Cl0 clk0 0 {20f*cfac}
Cl2 clk90 0 {20f*cfac}
Cl4 clk180 0 {20f*cfac}
Cl6 clk270 0 {20f*cfac}
Cl1 clk45 0 {2f*cfac}
Cl3 clk135 0 {2f*cfac}
Cl5 clk225 0 {2f*cfac}
Cl7 clk315 0 {2f*cfac}
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4
.control
op
let vm = v(vf)
let vdv = v(vdd)
compose pband values @BANDS@
compose pvc   values @VCS@
foreach sj @INDICES@
  let j = $sj
  let rest = pband[j]
  let code = pband[j]
  let vcv = pvc[j]
  set svc = "$&vcv"
  alter Vc dc=$svc
  foreach k 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lv = bit*vdv
    set slv = "$&lv"
    alter Vb$k dc=$slv
  end
  set scode = "$&code"
  tran 1p 3.5n 0 1p
  let bandv = 0*time + $scode
  wrdata edge$sj v(p0) v(vr) i(Vssr) bandv v(vc) v(vf)
  setplot op1
end
echo "osc_edge_done = 1"
.endc
.end
