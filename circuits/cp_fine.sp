* cp_fine: current-steering charge pump of the fine path, I1 ~ 300 uA (the architecture, sections
* Loop equations and Blocks: 200 to 400 uA, I1 * Rp ~ 2 V with Rp ~ 6.7 kohm). up high sources
* I1 into out, dn high sinks I1 from out; otherwise each current is steered into dump, which a
* dumpbuf holds at out's voltage (design review, fault R3), so the sources never stop and their
* drains never jump.
* Up/dn mismatch <= 5 % over out = 0.25 to 0.45 V: the up current is not a plain mirror. A
* replica branch at 1/10 scale (sink, switch, switch, source, always on) is held by a small OTA
* with its middle node at out's voltage; the OTA sets the PMOS gate vbp so the replica PMOS
* carries exactly the replica sink's current at that voltage, and the live PMOS (x10, same gate
* and drain voltages) copies it. A cascode would need ~0.1 V more at each rail than out = 0.25
* to 0.45 V leaves at ss (0.665 V), and the kit's l=40n NMOS changes ~6 % over that swing (hand-run DC sweep, tt).
.subckt cp_fine vdd vss up upb dn dnb nb out dump
* --- sink: nb mirror x30 (l=40n as the bias reference, 60 fins) -> 300 uA
Nsn  ns   nb   vss  vss nmos_lvt  l=40n nfin=60
* steering switches: slvt, 120 fins, l=20n: ~30 mV drop at 300 uA at ss, 125 C; with its gate
* at vdd the out switch also clamps ns near vdd - Vgs when out is high (a cascode for free)
Nsno out  dn   ns   vss nmos_slvt l=20n nfin=120
Nsnd dump dnb  ns   vss nmos_slvt l=20n nfin=120
* --- source: PMOS at the OTA's gate vbp; slvt, 240 fins, l=40n (1.25 uA a fin, as the OTA's load
* diodes, so vbp sits near the OTA's diode node): Vsg ~0.25 V keeps vbp above the OTA's tail node
* with out high at ss (lvt at 2.5-5 uA a fin needed 0.3-0.4 V and clipped the OTA)
Nsp  ps   vbp  vdd  vdd pmos_slvt l=40n nfin=240
Nspo out  upb  ps   vdd pmos_slvt l=20n nfin=120
Nspd dump up   ps   vdd pmos_slvt l=20n nfin=120
* --- replica branch, 1/10 of the live path (30 uA: saves 270 uA), always on
Nrn  rn   nb   vss  vss nmos_lvt  l=40n nfin=6
Nrno rep  vdd  rn   vss nmos_slvt l=20n nfin=12
Nrpo rep  vss  rp   vdd pmos_slvt l=20n nfin=12
Nrp  rp   vbp  vdd  vdd pmos_slvt l=40n nfin=24
* --- OTA: rep against out, output vbp; vbp rises when rep > out. Tail nb 1:2 (1 fin, 5 uA);
* slvt pair, 32 fins each, deep weak inversion: works with its inputs at 0.2 V and keeps its
* tail node low enough for vbp at 0.5 V; slvt PMOS mirror, 2 fins at 1.25 uA a fin.
Not  ot   nb   vss  vss nmos_lvt  l=40n nfin=1
Noa  oa   rep  ot   vss nmos_slvt l=20n nfin=32
Nob  vbp  out  ot   vss nmos_slvt l=20n nfin=32
Nol  oa   oa   vdd  vdd pmos_slvt l=40n nfin=2
Nom  vbp  oa   vdd  vdd pmos_slvt l=40n nfin=2
* dominant pole of the replica loop on vbp, to vdd (vbp follows vdd, as the PMOS source should):
* unity gain ~ gm_ota * (gm_p / g_rep) / Cb ~ 100 MHz, below the pole at rep (~0.6 GHz); a hand
* estimate, the loop's stability is not yet simulated apart from the pump_mm transient
Cb   vbp  vdd  {4p*cfac}
* wire loads of local nets
Cw1  ns   vss  {0.15f*wire}
Cw2  ps   vss  {0.15f*wire}
Cw3  rn   vss  {0.15f*wire}
Cw4  rp   vss  {0.15f*wire}
Cw5  rep  vss  {0.15f*wire}
Cw6  ot   vss  {0.15f*wire}
Cw7  oa   vss  {0.15f*wire}
Cw8  vbp  vss  {0.15f*wire}
.ends
