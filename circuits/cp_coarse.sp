* Coarse charge pump (design review, faults R3, R4 and L5)
* Current steering, I2 ~ 30 uA. Idle currents go to dump, which a dumpbuf holds at out, so
* the sources never stop and their drains never jump.
* The up current comes from a replica branch held by an OTA at out's voltage: the OTA sets
* vbp so the replica PMOS carries the replica sink's current, and the live PMOS copies it.
* A cascode would need ~0.1 V more at each rail than vc = 0.2 to 0.5 V leaves at ss (0.665 V).
* The remaining mismatch is random, so the sinks and sources are stacks of l=40n devices, as
* a long device whose every segment draws its own offset. The sinks hang on a local diode
* stack, not on nb, so that nb keeps its old load and their gate charge stays off the
* oscillator's bias line.
.subckt cp_coarse vdd vss up upb dn dnb nb out dump
* local reference: nb copy, 30 uA
Nbc  pd   nb   vss  vss nmos_lvt  l=40n nfin=6
Npd  pd   pd   vdd  vdd pmos_slvt l=40n nfin=24
Npm  nbs  pd   vdd  vdd pmos_slvt l=40n nfin=24
* diode stack: 55 fins against the sinks' 52 trims I2 (52 ran 5 % high)
Ndk1 nbs  nbs  dk1  vss nmos_lvt  l=40n nfin=55
Ndk2 dk1  nbs  dk2  vss nmos_lvt  l=40n nfin=55
Ndk3 dk2  nbs  dk3  vss nmos_lvt  l=40n nfin=55
Ndk4 dk3  nbs  dk4  vss nmos_lvt  l=40n nfin=55
Ndk5 dk4  nbs  dk5  vss nmos_lvt  l=40n nfin=55
Ndk6 dk5  nbs  dk6  vss nmos_lvt  l=40n nfin=55
Ndk7 dk6  nbs  dk7  vss nmos_lvt  l=40n nfin=55
Ndk8 dk7  nbs  vss  vss nmos_lvt  l=40n nfin=55
* sink stack: one sigma of the top device moves I2 0.66 % (tt), a single 6-fin device 7.8 %
Nsn1 ns   nbs  sn1  vss nmos_lvt  l=40n nfin=52
Nsn2 sn1  nbs  sn2  vss nmos_lvt  l=40n nfin=52
Nsn3 sn2  nbs  sn3  vss nmos_lvt  l=40n nfin=52
Nsn4 sn3  nbs  sn4  vss nmos_lvt  l=40n nfin=52
Nsn5 sn4  nbs  sn5  vss nmos_lvt  l=40n nfin=52
Nsn6 sn5  nbs  sn6  vss nmos_lvt  l=40n nfin=52
Nsn7 sn6  nbs  sn7  vss nmos_lvt  l=40n nfin=52
Nsn8 sn7  nbs  vss  vss nmos_lvt  l=40n nfin=52
* steering switches
* ~30 mV at ss 125 C; 4 fins dropped 93 mV and starved the source at out = 0.5 V
* With out high, the out switch also clamps ns near vdd - Vgs, a free cascode.
Nsno out  dn   ns   vss nmos_slvt l=20n nfin=12
Nsnd dump dnb  ns   vss nmos_slvt l=20n nfin=12
* source stack: W/L of one 24-fin device, Vsg ~0.25 V keeps vbp above the OTA tail at ss
Nsp1 ps   vbp  sp1  vdd pmos_slvt l=40n nfin=144
Nsp2 sp1  vbp  sp2  vdd pmos_slvt l=40n nfin=144
Nsp3 sp2  vbp  sp3  vdd pmos_slvt l=40n nfin=144
Nsp4 sp3  vbp  sp4  vdd pmos_slvt l=40n nfin=144
Nsp5 sp4  vbp  sp5  vdd pmos_slvt l=40n nfin=144
Nsp6 sp5  vbp  vdd  vdd pmos_slvt l=40n nfin=144
Nspo out  upb  ps   vdd pmos_slvt l=20n nfin=12
Nspd dump up   ps   vdd pmos_slvt l=20n nfin=12
* replica branch, 1:1, always on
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
