* Oscillator current supply sensitivity
* The real bias, vco_src and ring with its eight tap buffers share one vdd carrying a 10 mV pp,
* 100 MHz sine. The deck picks the highest band that stays at or below 4.0 GHz with vc and vf
* at mid-rail, by a successive approximation over 1.8 ns runs.
* The ring current is read at the ring's own vss pin, because it sets the frequency. Its
* 100 MHz component over two periods, divided by its mean and the tone, gives dI/I/dV (limit
* 0.2 /V). didv_src_per_v is the same for the source's output current.
.include header.spice
.include cells.spice
Vdd vdd 0 dc {vdd} sin({vdd} 5m 100meg 5n)
xb vdd 0 nb pb bias
Vb0 sb0 0 0
Vb1 sb1 0 0
Vb2 sb2 0 0
Vb3 sb3 0 0
Vb4 sb4 0 0
* band bits through kit buffers on the toned vdd, as from the logic
xbb0 0 vdd sb0 b0 BUFx2_ASAP7_75t_R
xbb1 0 vdd sb1 b1 BUFx2_ASAP7_75t_R
xbb2 0 vdd sb2 b2 BUFx2_ASAP7_75t_R
xbb3 0 vdd sb3 b3 BUFx2_ASAP7_75t_R
xbb4 0 vdd sb4 b4 BUFx2_ASAP7_75t_R

* vc on the coarse capacitor, DC through 100 Mohm (tau 6 ms)
Cvc vc 0 {60p*cfac}
Vcm vcm 0 {vdd/2}
Rvc vcm vc 100meg

* vf: RC copy of vdd, 6.7 kohm Thevenin into 1 pF
Rq vdd vq {400*rfac}
Cq vq 0 {330p*cfac}
R4 vq vf {13.4k*rfac}
R5 vf 0 {13.4k*rfac}
Cvf vf 0 {1p*cfac}

* source, ring and taps; 0 V current sensors
Vssr vssr 0 0
Vsrc vrs vr 0
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vrs vco_src
xr vr vssr p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
xt0 vdd 0 p0 n0 clk0 tapbuf
xt1 vdd 0 p1 n1 clk45 tapbuf
xt2 vdd 0 p2 n2 clk90 tapbuf
xt3 vdd 0 p3 n3 clk135 tapbuf
xt4 vdd 0 n0 p0 clk180 tapbuf
xt5 vdd 0 n1 p1 clk225 tapbuf
xt6 vdd 0 n2 p2 clk270 tapbuf
xt7 vdd 0 n3 p3 clk315 tapbuf

* loads: 20 fF lanes, 2 fF divider inputs
Cl0 clk0 0 {20f*cfac}
Cl2 clk90 0 {20f*cfac}
Cl4 clk180 0 {20f*cfac}
Cl6 clk270 0 {20f*cfac}
Cl1 clk45 0 {2f*cfac}
Cl3 clk135 0 {2f*cfac}
Cl5 clk225 0 {2f*cfac}
Cl7 clk315 0 {2f*cfac}

* start from a snapshot of the running wave
.ic v(p0)=0.4 v(p1)=0.4 v(p2)=0 v(p3)=0 v(n0)=0 v(n1)=0 v(n2)=0.4 v(n3)=0.4
* Hold each tap's latch at the rails for the operating point, and release it at the start of
* the transient. Newton finds none at tt -40 C unheld, nor at ff -40 C held at 0.6 V.
.ic v(xt0.x)=0 v(xt0.y)={vdd} v(xt0.u)={vdd} v(xt0.w)=0 v(xt1.x)=0 v(xt1.y)={vdd} v(xt1.u)={vdd} v(xt1.w)=0
.ic v(xt2.x)=0 v(xt2.y)={vdd} v(xt2.u)={vdd} v(xt2.w)=0 v(xt3.x)=0 v(xt3.y)={vdd} v(xt3.u)={vdd} v(xt3.w)=0
.ic v(xt4.x)=0 v(xt4.y)={vdd} v(xt4.u)={vdd} v(xt4.w)=0 v(xt5.x)=0 v(xt5.y)={vdd} v(xt5.u)={vdd} v(xt5.w)=0
.ic v(xt6.x)=0 v(xt6.y)={vdd} v(xt6.u)={vdd} v(xt6.w)=0 v(xt7.x)=0 v(xt7.y)={vdd} v(xt7.u)={vdd} v(xt7.w)=0
.control
* keep only what the figures read
save v(p0) v(n0) i(vssr) i(vsrc)
* Step by the corner's name, as the loop decks take it: 2 ps, 125 a cycle at 4 GHz, and 1 ps at
* ff, where the step collapses at 2 ps as the ring starts. At 4 and 5 ps the ring stalled after
* the snapshot (ss 125 C).
set corner = none
setcs corner = "$SIGNOFF_CORNER"
let tmx = 0
strcmp differs "$corner" "ff"
if $differs = 0
  let tmx = 1e-12
end
strcmp differs "$corner" "tt"
if $differs = 0
  let tmx = 2e-12
end
strcmp differs "$corner" "ss"
if $differs = 0
  let tmx = 2e-12
end
if tmx = 0
  echo "Error: src_supply: SIGNOFF_CORNER [$corner] is none of tt, ss and ff"
  quit 1
end
set stp = "$&tmx"
echo "src_supply: corner $corner, step $stp s"

* band search, MSB first, into the const plot
setplot const
let vdv = $&vddc
let code = 0
foreach k 4 3 2 1 0
  setplot const
  let trial = code + 2^$k
  let rest = trial
  foreach j 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lv = bit*vdv
    set slv = "$&lv"
    alter Vb$j dc=$slv
  end
  let ta = 0
  let tb = 0
  * The latest fifth rise of the three corners' probes came at 1.37 ns (ss, band 8).
  tran $stp 1.8n 0 $stp
  meas tran ta when v(p0)=v(n0) rise=2
  meas tran tb when v(p0)=v(n0) rise=5
  if tb > ta
    let fprobe = 3/(tb - ta)
  else
    let fprobe = 0
  end
  set sf = "$&fprobe"
  destroy
  setplot const
  if $sf <= 4e9
    let code = trial
  end
end

* set the band found
setplot const
let rest = code
foreach j 0 1 2 3 4
  let bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let lv = bit*vdv
  set slv = "$&lv"
  alter Vb$j dc=$slv
end
echo "band_4g0 = $&code"

* tone run
tran $stp 25n 0 $stp
let ir = i(Vssr)
let isr = i(Vsrc)
let w = 2*pi*1e8
meas tran i0 avg ir from=5n to=25n
meas tran is0 avg isr from=5n to=25n
let ic = ir*cos(w*(time-5n))
let iq = ir*sin(w*(time-5n))
let sc = isr*cos(w*(time-5n))
let sq = isr*sin(w*(time-5n))
meas tran ac integ ic from=5n to=25n
meas tran as integ iq from=5n to=25n
meas tran bc integ sc from=5n to=25n
meas tran bs integ sq from=5n to=25n
meas tran t1 when v(p0)=v(n0) rise=20
meas tran t2 when v(p0)=v(n0) rise=40
let a1 = sqrt(ac^2 + as^2)*2/20n
let b1 = sqrt(bc^2 + bs^2)*2/20n
let didv_per_v = a1/i0/5m
let didv_src_per_v = b1/abs(is0)/5m
let i_ring_ua = i0*1e6
let f_ghz = 20/(t2-t1)/1e9
echo "i_ring_ua = $&i_ring_ua"
echo "f_ghz = $&f_ghz"
echo "didv_per_v = $&didv_per_v"
echo "didv_src_per_v = $&didv_src_per_v"
.endc
.csparam vddc={vdd}
.end
