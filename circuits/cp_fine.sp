* Fine charge pump (design review, fault R3)
* Current steering, I1 ~ 300 uA (200 to 400 uA), so that I1 Rp ~ 2 V with Rp ~ 6.7 kohm
* (the architecture, section Loop equations). Idle currents go to dump, which a dumpbuf holds
* at out, so the sources never stop and their drains never jump.
* Up/dn mismatch must stay within 5 % over out = 0.25 to 0.45 V. A 1/10 replica branch is held
* by an OTA at out's voltage, and the live PMOS (x10, same gate and drain voltages) copies the
* replica sink's current. A cascode would need ~0.1 V more at each rail than that swing leaves
* at ss (0.665 V), and the l=40n NMOS alone moves ~6 % over it (hand-run DC sweep, tt).
.subckt cp_fine vdd vss up upb dn dnb nb out dump
* sink: x30 of nb, 300 uA
Nsn  ns   nb   vss  vss nmos_lvt  l=40n nfin=60
* steering switches, ~30 mV at ss 125 C
* With out high, the out switch also clamps ns near vdd - Vgs, a free cascode.
Nsno out  dn   ns   vss nmos_slvt l=20n nfin=120
Nsnd dump dnb  ns   vss nmos_slvt l=20n nfin=120
* source: 1.25 uA a fin as the OTA load, Vsg ~0.25 V keeps vbp above the OTA tail at ss
* (lvt at 2.5-5 uA a fin needed 0.3-0.4 V and clipped the OTA)
Nsp  ps   vbp  vdd  vdd pmos_slvt l=40n nfin=240
Nspo out  upb  ps   vdd pmos_slvt l=20n nfin=120
Nspd dump up   ps   vdd pmos_slvt l=20n nfin=120
* replica branch, 1/10 (30 uA), always on
Nrn  rn   nb   vss  vss nmos_lvt  l=40n nfin=6
Nrno rep  vdd  rn   vss nmos_slvt l=20n nfin=12
Nrpo rep  vss  rp   vdd pmos_slvt l=20n nfin=12
Nrp  rp   vbp  vdd  vdd pmos_slvt l=40n nfin=24
* replica OTA, vbp rises when rep > out
* tail 5 uA; the pair in deep weak inversion works from 0.2 V and leaves vbp room at 0.5 V
Not  ot   nb   vss  vss nmos_lvt  l=40n nfin=1
Noa  oa   rep  ot   vss nmos_slvt l=20n nfin=32
Nob  vbp  out  ot   vss nmos_slvt l=20n nfin=32
Nol  oa   oa   vdd  vdd pmos_slvt l=40n nfin=2
Nom  vbp  oa   vdd  vdd pmos_slvt l=40n nfin=2
* dominant pole to vdd, so vbp follows vdd
* Unity gain ~100 MHz against ~0.6 GHz at rep is a hand estimate. Only the pump_mm transient
* has exercised this loop.
Cb   vbp  vdd  {4p*cfac}
* wire loads
Cw1  ns   vss  {0.15f*wire}
Cw2  ps   vss  {0.15f*wire}
Cw3  rn   vss  {0.15f*wire}
Cw4  rp   vss  {0.15f*wire}
Cw5  rep  vss  {0.15f*wire}
Cw6  ot   vss  {0.15f*wire}
Cw7  oa   vss  {0.15f*wire}
Cw8  vbp  vss  {0.15f*wire}
.ends
