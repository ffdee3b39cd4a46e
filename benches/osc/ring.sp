* Ring frequency and current
* The real bias, vco_src, ring and tap buffers with their loads (the architecture, section
* Benches), at points set by band and vc with vf at mid-rail. meas/osc reads f, the ring current
* at the ring's own vss pin and the mean vr over whole periods after 1.2 ns.
* Each run stops five periods after 1.2 ns at its slowest corner (ss -40 C, wire 2), six for the
* checks, rounded up to 0.1 ns and at most 3.5 ns. The lowest points keep 3.5 ns, which gave them
* two to four periods. benches/osc/run.sh sets the maximum step by corner, and a point's own step
* in pstep (ps) takes over where it is larger.
* The ring<k> points span the whole current range. They are dense where 3.6 to 4.4 GHz lie at
* some corner, because the fine gain there comes from the slope of f(I) between two of them.
* Band 0 at vc 0.5 sat within 25 uA of band 4 at mid-rail and added nothing. The chk<k> points
* lie off that set and check the prediction from the DC table.
* Each file holds time, p0, vr, ring current, band, vc and vf.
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
* Hold each tap's latch at the rails for the operating point, and release it at the start of
* the transient. Newton finds none at tt -40 C unheld, nor at ff -40 C held at 0.6 V.
.ic v(xt0.x)=0 v(xt0.y)={vdd} v(xt0.u)={vdd} v(xt0.w)=0 v(xt1.x)=0 v(xt1.y)={vdd} v(xt1.u)={vdd} v(xt1.w)=0
.ic v(xt2.x)=0 v(xt2.y)={vdd} v(xt2.u)={vdd} v(xt2.w)=0 v(xt3.x)=0 v(xt3.y)={vdd} v(xt3.u)={vdd} v(xt3.w)=0
.ic v(xt4.x)=0 v(xt4.y)={vdd} v(xt4.u)={vdd} v(xt4.w)=0 v(xt5.x)=0 v(xt5.y)={vdd} v(xt5.u)={vdd} v(xt5.w)=0
.ic v(xt6.x)=0 v(xt6.y)={vdd} v(xt6.u)={vdd} v(xt6.w)=0 v(xt7.x)=0 v(xt7.y)={vdd} v(xt7.u)={vdd} v(xt7.w)=0
.control
op
let vm = v(vf)
let vdv = v(vdd)
* name, band, vc (m = mid-rail)
compose pband values 0   0 2 4 6 8 10 12 16 22 31  6    14   26
compose pvc   values 0.2 0 0 0 0 0 0  0  0  0  0.5 0.25 0.45 0.3
compose pstop values 3.5 3.5 3.5 3.3 3.0 2.8 2.7 2.6 2.4 2.3 2.1 3.5 2.6 2.4
compose pstep values 0   0   0   0   0   0   0   0   0   0   0   0   0   0
set maxstep = 2p
foreach sj 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let j = $sj
  let rest = pband[j]
  let code = pband[j]
  let vcv = pvc[j]
  if vcv = 0
    let vcv = vm
  end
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
  let stop = pstop[j]*1e-9
  set sstop = "$&stop"
  if j < 11
    set fname = ring$sj
  else
    set fname = chk$sj
  end
  let tstep = pstep[j]*1e-12
  if tstep < $maxstep
    let tstep = $maxstep
  end
  set sstep = "$&tstep"
  tran $sstep $sstop 0 $sstep
  * mark a run that stopped short, and write nothing for it
  let tend = time[length(time) - 1]
  if tend < $sstop - 1e-13
    echo "osc_ring_stopped = $sj"
  else
    let bandv = 0*time + $scode
    wrdata $fname v(p0) v(vr) i(Vssr) bandv v(vc) v(vf)
    echo "osc_ring_point = $sj"
  end
  setplot op1
end
echo "osc_ring_done = 1"
.endc
.end
