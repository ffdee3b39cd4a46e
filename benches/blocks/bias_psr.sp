* Band current against vdd and temperature
* The real bias and vco_src at band 16, vc and vf held from vss at vdd/2, vr at 0.39 V (the
* ring's level near 4 GHz). A second source on a quiet copy of nb gives vco_src's own share. The
* .ac gives the source current's dI/I per volt of vdd; the temperature sweep its change over
* -40 to 125 C at this corner's process.
.include header.spice
.include cells.spice
Vdd vdd 0 dc {vdd} ac 1
xb vdd 0 nb pb bias
Vc vc 0 {vdd/2}
Vf vf 0 {vdd/2}
Vr vr 0 0.39
xs vdd 0 0 0 0 0 vdd vc vf nb vr vco_src
* the same source on a quiet nb (1 Gohm into 1 F: DC only)
Rnq nb nbq 1g
Cnq nbq 0 1
Vrq vrq 0 0.39
xq vdd 0 0 0 0 0 vdd vc vf nbq vrq vco_src
* IU replica, drain held at its gate
En   dn 0 nb 0 1
Nrn  dn nb 0 0 nmos_lvt l=40n nfin=2
.option itl1=500
.control
* rejection at band 16
op
let i0 = abs(i(Vr))
let iu0 = abs(i(En))
let iq0 = abs(i(Vrq))
let iu_ua = i0*1e6
echo "i_src_ua = $&iu_ua"
ac dec 10 1k 100meg
let rej = mag(i(Vr))/abs(op1.i0)
let rejnb = mag(i(En))/abs(op1.iu0)
meas ac rnb find rejnb at=1e3
echo "rej_iu_1k_per_v = $&rnb"
let rejq = mag(i(Vrq))/abs(op1.iq0)
meas ac rq find rejq at=1e3
echo "rej_quiet_nb_1k_per_v = $&rq"
foreach f 1e3 1e4 1e5 3e5 1e6 1e7 1e8
  meas ac r_$f find rej at=$f
end
echo "rej_1k_per_v = $&r_1e3"
echo "rej_100k_per_v = $&r_1e5"
echo "rej_300k_per_v = $&r_3e5"
echo "rej_1m_per_v = $&r_1e6"
echo "rej_10m_per_v = $&r_1e7"
echo "rej_100m_per_v = $&r_1e8"

* drift over temperature
option temp=-40
op
let icold = abs(i(Vr))*1e6
option temp=125
op
let ihot = abs(i(Vr))*1e6
let icold = op2.icold
let drift_pct = (ihot - icold)/op1.i0*1e-4
echo "i_src_cold_ua = $&icold"
echo "i_src_hot_ua = $&ihot"
echo "drift_pct = $&drift_pct"
.endc
.end
