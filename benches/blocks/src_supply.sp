* Oscillator supply rejection
.include header.spice
.include cells.spice
* 10 mV pp at 100 MHz from 5 ns
Vdd vdd0 0 dc {vdd} ac 1 sin({vdd} 5m 100meg 5n)
* static step
Vstep vdd vdd0 0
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
* vq's own feed, held against the step and the .ac
Vqs vqs vdd 0 ac 1 180
Rq vqs vq {400*rfac}
Cq vq 0 {330p*cfac}
R4 vq vf {13.4k*rfac}
R5 vf 0 {13.4k*rfac}
Cvf vf 0 {1p*cfac}

* source, ring and taps; 0 V current sensors
Vssr vssr 0 0
Vsrc vrs vr 0
* vr hold for the .ac only
Rrh vrs vrh 1e15
Vrh vrh 0 0
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vrs vco_src
xr vr vssr p0 p1 p2 p3 n0 n1 n2 n3 vco_ring
* the taps' own feed, stepped alone in the taps' run
Vtap vddt vdd 0
xt0 vddt 0 p0 n0 clk0 tapbuf
xt1 vddt 0 p1 n1 clk45 tapbuf
xt2 vddt 0 p2 n2 clk90 tapbuf
xt3 vddt 0 p3 n3 clk135 tapbuf
xt4 vddt 0 n0 p0 clk180 tapbuf
xt5 vddt 0 n1 p1 clk225 tapbuf
xt6 vddt 0 n2 p2 clk270 tapbuf
xt7 vddt 0 n3 p3 clk315 tapbuf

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
save v(p0) v(n0) v(vr) i(vssr) i(vsrc) i(vrh)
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

* pre-tone window: nominal f and source current
meas tran tn1 when v(p0)=v(n0) rise=3
meas tran tn2 when v(p0)=v(n0) rise=15
meas tran isn avg isr from=$&tn1 to=$&tn2
let fnom = 12/(tn2 - tn1)
meas tran vrm avg v(vr) from=5n to=25n
set sfn = "$&fnom"
set sisn = "$&isn"
set svrm = "$&vrm"

* frequency tone from the edges of p0 - n0
let dd = v(p0) - v(n0) + $&vddc/2
wrdata fm.dat dd
shell ../../../bin/supply fm.dat $&vddc 5e-9 20e-9 100e6 50e6 5e-3 | grep -E '^tone_df_f_per_v'
destroy

* taps' run: the taps' vdd 10 mV up, the rest quiet
alter Vtap dc = 0.01
tran $stp 4.6n 0 $stp
meas tran tt1 when v(p0)=v(n0) rise=3
meas tran tt2 when v(p0)=v(n0) rise=15
let fta = 12/(tt2 - tt1)
let taps_dc = (fta/$sfn - 1)/0.01
echo "osc_taps_dc_per_v = $&taps_dc"
set sfta = "$&fta"
set staps = "$&taps_dc"
destroy
alter Vtap dc = 0

* static run: vdd 10 mV up
* vq is held here and in the .ac, because the model adds its path itself.
alter Vstep dc = 0.01
alter Vqs dc = -0.01
tran $stp 4.6n 0 $stp
meas tran ts1 when v(p0)=v(n0) rise=3
meas tran ts2 when v(p0)=v(n0) rise=15
meas tran iss avg i(Vsrc) from=$&ts1 to=$&ts2
let fst = 12/(ts2 - ts1)
* the ring's df/dI without the taps' share
let dfdi = (fst - $sfta)/(iss - $sisn)
let rej_dc_tr = (fst/$sfn - 1)/0.01
let di_dc_tr = (iss/$sisn - 1)/0.01
let kvr_ghz_per_ma = dfdi/1e12
let f_nom_ghz = $sfn/1e9
echo "f_nom_ghz = $&f_nom_ghz"
echo "kvr_ghz_per_ma = $&kvr_ghz_per_ma"
echo "osc_rej_dc_tr = $&rej_dc_tr"
echo "src_di_dc_tr = $&di_dc_tr"
set sdfdi = "$&dfdi"
destroy
alter Vstep dc = 0
alter Vqs dc = 0

* .ac of the source into vr held at its running mean
* The source current times the ring's df/dI, plus the taps' term, gives df/f. The ring is not
* the .ac load, because its operating point is the stalled ring, not the running one.
alter Rrh = 1e-3
alter Vrh dc = $svrm
ac dec 10 1e3 1e8
let isrc = i(Vsrc) + i(Vrh)
let di = mag(isrc)/abs($sisn)
let rejc = isrc*$sdfdi/$sfn + $staps
let rej = mag(rejc)
let rdeg = 180/pi*cph(rejc)
meas ac src_di_1k find di at=1e3
meas ac src_di_100m find di at=1e8
meas ac osc_rej_1k find rej at=1e3
meas ac osc_rej_100k find rej at=1e5
meas ac osc_rej_300k find rej at=3e5
meas ac osc_rej_1m find rej at=1e6
meas ac osc_rej_3m find rej at=3e6
meas ac osc_rej_10m find rej at=1e7
meas ac osc_rej_30m find rej at=3e7
meas ac osc_rej_100m find rej at=1e8
meas ac osc_deg_1k find rdeg at=1e3
meas ac osc_deg_100k find rdeg at=1e5
meas ac osc_deg_300k find rdeg at=3e5
meas ac osc_deg_1m find rdeg at=1e6
meas ac osc_deg_3m find rdeg at=3e6
meas ac osc_deg_10m find rdeg at=1e7
meas ac osc_deg_30m find rdeg at=3e7
meas ac osc_deg_100m find rdeg at=1e8
wrdata rej.dat rej rdeg
.endc
.csparam vddc={vdd}
.end
