* cp_coarse: current-steering charge pump of the coarse path, I2 ~ 30 uA (the architecture,
* sections Loop equations and Blocks). up high sources I2 into out, dn high sinks I2 from out;
* otherwise each current is steered into dump, which a dumpbuf holds at out's voltage (design
* review, fault R3), so the sources never stop and their drains never jump.
* Its up/dn mismatch sets the loop's static phase offset (design review, fault R4), so the up
* current is not a plain mirror: a replica branch (sink, switch, switch, source, the same devices
* as the live path, always on) is held by a small OTA with its middle node at out's voltage; the
* OTA sets the PMOS gate vbp so the replica's PMOS carries exactly the replica sink's current at
* that voltage, and the live PMOS, at the same gate and drain voltages, copies it. A cascode
* would need ~0.1 V more at each rail than vc = 0.2 to 0.5 V leaves at ss (0.665 V), and the
* kit's l=40n NMOS changes ~10 % over that swing (hand-run DC sweep, tt), so a plain mirror fails the 5 % limit.
.subckt cp_coarse vdd vss up upb dn dnb nb out dump
* --- sink: nb mirror x3 (l=40n as the bias reference, 6 fins) -> 30 uA
Nsn  ns   nb   vss  vss nmos_lvt  l=40n nfin=6
* steering switches: slvt, 12 fins, l=20n: ~30 mV drop at 30 uA at ss, 125 C (4 fins gave 93 mV
* and starved the source at out = 0.5 V); with its gate at vdd the out switch also clamps ns
* near vdd - Vgs when out is high (a cascode for free)
Nsno out  dn   ns   vss nmos_slvt l=20n nfin=12
Nsnd dump dnb  ns   vss nmos_slvt l=20n nfin=12
* --- source: PMOS at the OTA's gate vbp; slvt, 24 fins, l=40n (1.25 uA a fin, as the OTA's load
* diodes, so vbp sits near the OTA's diode node): Vsg ~0.25 V keeps vbp above the OTA's tail node
* with out high at ss (lvt at 2.5-5 uA a fin needed 0.3-0.4 V and clipped the OTA)
Nsp  ps   vbp  vdd  vdd pmos_slvt l=40n nfin=24
Nspo out  upb  ps   vdd pmos_slvt l=20n nfin=12
Nspd dump up   ps   vdd pmos_slvt l=20n nfin=12
* --- replica branch, 1:1 with the live path (the coarse mismatch is the binding one), always on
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
