* cp_coarse: coarse charge pump
* Current steering, I2 ~ 30 uA. up high sources I2 into out, dn high sinks I2 from out; otherwise
* each current goes to dump, which a dumpbuf holds at out's voltage (design review, fault R3), so
* the sources never stop and their drains never jump.
* The up/dn mismatch sets the loop's static phase offset (design review, faults R4 and L5). The
* up current is not a plain mirror: a replica branch (sink, switch, switch, source, always on)
* is held by a small OTA with its middle node at out's voltage, and the OTA sets the PMOS gate
* vbp so the replica PMOS carries exactly the replica sink's current; the live PMOS copies it.
* A cascode would need ~0.1 V more at each rail than vc = 0.2 to 0.5 V leaves at ss (0.665 V).
* What is left is random: the live sink against the replica sink, and the two PMOS sources. Each
* is a stack of l=40n devices (a long device whose every segment draws its own offset), and the
* sinks hang on a local diode stack instead of nb, so that nb keeps its old load and the sink
* stacks' gate charge never reaches the oscillator's bias line.
.subckt cp_coarse vdd vss up upb dn dnb nb out dump
* local reference: copy of nb as the bias diode (l=40n, 6 fins, 30 uA), turned up by a PMOS pair
Nbc  pd   nb   vss  vss nmos_lvt  l=40n nfin=6
Npd  pd   pd   vdd  vdd pmos_slvt l=40n nfin=24
Npm  nbs  pd   vdd  vdd pmos_slvt l=40n nfin=24
* diode stack, 8 x 55 fins: 55 against the sinks' 52 trims I2 back to the first pump's (with 52
* the sinks ran 5 % high)
Ndk1 nbs  nbs  dk1  vss nmos_lvt  l=40n nfin=55
Ndk2 dk1  nbs  dk2  vss nmos_lvt  l=40n nfin=55
Ndk3 dk2  nbs  dk3  vss nmos_lvt  l=40n nfin=55
Ndk4 dk3  nbs  dk4  vss nmos_lvt  l=40n nfin=55
Ndk5 dk4  nbs  dk5  vss nmos_lvt  l=40n nfin=55
Ndk6 dk5  nbs  dk6  vss nmos_lvt  l=40n nfin=55
Ndk7 dk6  nbs  dk7  vss nmos_lvt  l=40n nfin=55
Ndk8 dk7  nbs  vss  vss nmos_lvt  l=40n nfin=55
* sink: 8 x 52 fins. One sigma of the top device moves I2 by 0.66 %, the lower ones less (tt,
* one device at a time), against 7.8 % for the single 6-fin device it replaces
Nsn1 ns   nbs  sn1  vss nmos_lvt  l=40n nfin=52
Nsn2 sn1  nbs  sn2  vss nmos_lvt  l=40n nfin=52
Nsn3 sn2  nbs  sn3  vss nmos_lvt  l=40n nfin=52
Nsn4 sn3  nbs  sn4  vss nmos_lvt  l=40n nfin=52
Nsn5 sn4  nbs  sn5  vss nmos_lvt  l=40n nfin=52
Nsn6 sn5  nbs  sn6  vss nmos_lvt  l=40n nfin=52
Nsn7 sn6  nbs  sn7  vss nmos_lvt  l=40n nfin=52
Nsn8 sn7  nbs  vss  vss nmos_lvt  l=40n nfin=52
* steering switches: slvt, 12 fins, l=20n: ~30 mV drop at 30 uA at ss, 125 C (4 fins gave 93 mV
* and starved the source at out = 0.5 V); with its gate at vdd the out switch also clamps ns
* near vdd - Vgs when out is high (a cascode for free)
Nsno out  dn   ns   vss nmos_slvt l=20n nfin=12
Nsnd dump dnb  ns   vss nmos_slvt l=20n nfin=12
* source: PMOS stack at the OTA's gate vbp, slvt, 6 x 144 fins (W/L of the former 24-fin l=40n
* device, 1.25 uA a fin): Vsg ~0.25 V keeps vbp above the OTA's tail node with out high at ss
Nsp1 ps   vbp  sp1  vdd pmos_slvt l=40n nfin=144
Nsp2 sp1  vbp  sp2  vdd pmos_slvt l=40n nfin=144
Nsp3 sp2  vbp  sp3  vdd pmos_slvt l=40n nfin=144
Nsp4 sp3  vbp  sp4  vdd pmos_slvt l=40n nfin=144
Nsp5 sp4  vbp  sp5  vdd pmos_slvt l=40n nfin=144
Nsp6 sp5  vbp  vdd  vdd pmos_slvt l=40n nfin=144
Nspo out  upb  ps   vdd pmos_slvt l=20n nfin=12
Nspd dump up   ps   vdd pmos_slvt l=20n nfin=12
* replica branch, 1:1 with the live path, always on
Nrn1 rn   nbs  rn1  vss nmos_lvt  l=40n nfin=52
Nrn2 rn1  nbs  rn2  vss nmos_lvt  l=40n nfin=52
Nrn3 rn2  nbs  rn3  vss nmos_lvt  l=40n nfin=52
Nrn4 rn3  nbs  rn4  vss nmos_lvt  l=40n nfin=52
Nrn5 rn4  nbs  rn5  vss nmos_lvt  l=40n nfin=52
Nrn6 rn5  nbs  rn6  vss nmos_lvt  l=40n nfin=52
Nrn7 rn6  nbs  rn7  vss nmos_lvt  l=40n nfin=52
Nrn8 rn7  nbs  vss  vss nmos_lvt  l=40n nfin=52
Nrno rep  vdd  rn   vss nmos_slvt l=20n nfin=12
Nrpo rep  vss  rp   vdd pmos_slvt l=20n nfin=12
Nrp1 rp   vbp  rp1  vdd pmos_slvt l=40n nfin=144
Nrp2 rp1  vbp  rp2  vdd pmos_slvt l=40n nfin=144
Nrp3 rp2  vbp  rp3  vdd pmos_slvt l=40n nfin=144
Nrp4 rp3  vbp  rp4  vdd pmos_slvt l=40n nfin=144
Nrp5 rp4  vbp  rp5  vdd pmos_slvt l=40n nfin=144
Nrp6 rp5  vbp  vdd  vdd pmos_slvt l=40n nfin=144
* OTA: rep against out, output vbp; vbp rises when rep > out. Tail nb 1:2 (1 fin, 5 uA);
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
Cw1   ns   vss  {0.15f*wire}
Cw2   ps   vss  {0.15f*wire}
Cw3   rn   vss  {0.15f*wire}
Cw4   rp   vss  {0.15f*wire}
Cw5   rep  vss  {0.15f*wire}
Cw6   ot   vss  {0.15f*wire}
Cw7   oa   vss  {0.15f*wire}
Cw8   vbp  vss  {0.15f*wire}
Cw9   pd   vss  {0.15f*wire}
Cw10  nbs  vss  {0.15f*wire}
Cw11  dk1  vss  {0.15f*wire}
Cw12  dk2  vss  {0.15f*wire}
Cw13  dk3  vss  {0.15f*wire}
Cw14  dk4  vss  {0.15f*wire}
Cw15  dk5  vss  {0.15f*wire}
Cw16  dk6  vss  {0.15f*wire}
Cw17  dk7  vss  {0.15f*wire}
Cw18  sn1  vss  {0.15f*wire}
Cw19  sn2  vss  {0.15f*wire}
Cw20  sn3  vss  {0.15f*wire}
Cw21  sn4  vss  {0.15f*wire}
Cw22  sn5  vss  {0.15f*wire}
Cw23  sn6  vss  {0.15f*wire}
Cw24  sn7  vss  {0.15f*wire}
Cw25  rn1  vss  {0.15f*wire}
Cw26  rn2  vss  {0.15f*wire}
Cw27  rn3  vss  {0.15f*wire}
Cw28  rn4  vss  {0.15f*wire}
Cw29  rn5  vss  {0.15f*wire}
Cw30  rn6  vss  {0.15f*wire}
Cw31  rn7  vss  {0.15f*wire}
Cw32  sp1  vss  {0.15f*wire}
Cw33  sp2  vss  {0.15f*wire}
Cw34  sp3  vss  {0.15f*wire}
Cw35  sp4  vss  {0.15f*wire}
Cw36  sp5  vss  {0.15f*wire}
Cw37  rp1  vss  {0.15f*wire}
Cw38  rp2  vss  {0.15f*wire}
Cw39  rp3  vss  {0.15f*wire}
Cw40  rp4  vss  {0.15f*wire}
Cw41  rp5  vss  {0.15f*wire}
.ends
