* Ring current source
* NMOS sinks referenced to vss sum into one PMOS diode (pg) that follows vdd, and a cascoded,
* degenerated 1:2 copy feeds the ring's supply vr. The controls see only gates, and their
* capacitors go to vss, so a vdd tone does not move the converter currents.
* Band unit: 7 fins of nb at l=80n (2 IU) in the sum, 4 IU in the ring. The fine V-to-I is a
* 1/10 copy of the coarse one, so the gain ratio is 10 at every corner.
* Sizes are 4 x the first cut (ring ~0.53 mA at 4 GHz, tt), because the source's noise is
* mostly white and its share falls as the current rises.
.subckt vco_src vdd vss band0 band1 band2 band3 band4 vc vf nb vr
* band sinks
* l=80n against flicker: 7 fins carry what 4 did at l=40n (2 IU)
Nk0  kd  nb  s0  vss nmos_lvt l=80n nfin=7
Nk1  kd  nb  s1  vss nmos_lvt l=80n nfin=14
Nk2  kd  nb  s2  vss nmos_lvt l=80n nfin=28
Nk3  kd  nb  s3  vss nmos_lvt l=80n nfin=56
Nk4  kd  nb  s4  vss nmos_lvt l=80n nfin=112
* fixed base: 3 units, so with the cascode bias's IU the lowest band reaches 0.9 x 3.6 GHz
* at the fastest point
Nkb  kd  nb  sb  vss nmos_lvt l=80n nfin=21

* band switches: 12 fins a unit, so every bit drops alike
Ns0  s0  band0 vss vss nmos_lvt l=20n nfin=12
Ns1  s1  band1 vss vss nmos_lvt l=20n nfin=24
Ns2  s2  band2 vss vss nmos_lvt l=20n nfin=48
Ns3  s3  band3 vss vss nmos_lvt l=20n nfin=96
Ns4  s4  band4 vss vss nmos_lvt l=20n nfin=192
Nsb  sb  vdd   vss vss nmos_lvt l=20n nfin=36

* common cascode: pg follows vdd, which the sinks' drains would turn into band current
* Vgs ~0.3 V at the top band puts kd ~0.15 V above vss
Nkc  pg  vkf kd  vss nmos_slvt l=40n nfin=128
* cascode gate, ~10 uA
Nvk  vk  vk  vss vss nmos_lvt l=40n nfin=1
Ncp  vk  pk  vdd vdd pmos_lvt l=40n nfin=4
* without it DIBL moved vk 0.13 V per volt of vdd at 100 MHz
Cvk  vk  vss {2p*cfac}
* low-pass at 200 kHz: the flicker of Nvk, Nbk and Ncp on vk reached the band current
Rvf  vk  vkf {200k*rfac}
Cvf  vkf vss {4p*cfac}
Npb  pk  pk  vdd vdd pmos_lvt l=40n nfin=4
Nbk  pk  nb  vss vss nmos_lvt l=40n nfin=2
* vkf start-up bypass
* Through Rvf alone vkf takes microseconds, and the band sinks starve until it settles. The
* switch ties vkf to vk until st has charged, then opens for good. Decks that preset this
* block's nodes must preset st at vdd too.
* opens at 0.76-0.91 us (tt), 1.12-1.34 us (ss), 0.48-0.58 us (ff), after vk is within 1 mV
Rst  vdd st  {1.4meg*rfac}
Cst  st  vss {1p*cfac}
Nstp stn st  vdd vdd pmos_lvt l=20n nfin=1
Nstn stn st  vss vss nmos_lvt l=20n nfin=1
* re-arm: a dip drains Cst into vdd (to 0.04-0.17 V in 200 ns)
Nstd vdd vdd st  vdd pmos_slvt l=20n nfin=2
* 32 fins for ~0.24 V of gate drive at ss; off, its gate sits at vss
Nvs  vk  stn vkf vss nmos_slvt l=20n nfin=32

* coarse V-to-I, from vc = 0.2 V, gain ~1/(Rc + 1/gm)
Nc   pg  vc  cs  vss nmos_slvt l=40n nfin=40
Rc   cs  vss {1.72k*rfac}
* fine V-to-I
Nf   pg  vf  fs  vss nmos_slvt l=40n nfin=4
Rf   fs  vss {17.2k*rfac}

* summing diode and output, 1:2
* ~27 mV at 4 GHz, gm R near 1; more bought little against its own noise and ss headroom
Rsd  vdd ad  {100*rfac}
Rso  vdd ao  {50*rfac}
Npd  y   pg  ad  vdd pmos_slvt l=40n nfin=480
Npo  x   pg  ao  vdd pmos_slvt l=40n nfin=960
* cascodes: twice the fins at l=80n keep Vsg near the mirror's
Npdc pg  pc  y   vdd pmos_slvt l=80n nfin=960
Npc  vr  pc  x   vdd pmos_slvt l=80n nfin=1920

* cascode gate pc = pg - IU Rb, so Npd and Npo sit at Vsd ~ IU Rb in every band
* 80 mV let a 100 MHz tone through Npo's output conductance; the degeneration now adds to it.
Rb   pg  pc  {13k*rfac}
* Nbb cascoded, so pc follows vdd
Nbc  pc  vk  bc  vss nmos_slvt l=40n nfin=2
Nbb  bc  nb  vss vss nmos_lvt l=40n nfin=2
* hold pg and pc to vdd at 100 MHz
Cbpg pg  vdd {4p*cfac}
Cbpc pc  vdd {4p*cfac}

* wire loads
Cwpg pg  vss {0.15f*wire}
Cwkd kd  vss {0.15f*wire}
Cwvk vk  vss {0.15f*wire}
Cwpc pc  vss {0.15f*wire}
Cwpk pk  vss {0.15f*wire}
Cwx  x   vss {0.15f*wire}
Cwy  y   vss {0.15f*wire}
Cwad ad  vss {0.15f*wire}
Cwao ao  vss {0.15f*wire}
Cwbc bc  vss {0.15f*wire}
Cwcs cs  vss {0.15f*wire}
Cwfs fs  vss {0.15f*wire}
Cws0 s0  vss {0.15f*wire}
Cws1 s1  vss {0.15f*wire}
Cws2 s2  vss {0.15f*wire}
Cws3 s3  vss {0.15f*wire}
Cws4 s4  vss {0.15f*wire}
Cwsb sb  vss {0.15f*wire}
Cwvf vkf vss {0.15f*wire}
Cwst st  vss {0.15f*wire}
Cwsn stn vss {0.15f*wire}
.ends
