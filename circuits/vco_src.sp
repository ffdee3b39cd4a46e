* vco_src: the ring's current source
* Every current is an NMOS sink referenced to vss, summed into one diode-connected PMOS (pg), whose
* gate follows vdd; a cascoded, degenerated 1:2 PMOS copy of it feeds the ring's supply node vr.
* Band unit: 4 fins of nb (the bias's reference is 2 fins at IU, 10 uA at tt) = 2 IU in the sum,
* 4 IU in the ring. The controls see only gates; their capacitors go to vss, as do the
* converters' sources, so a vdd tone does not move the converter currents. The fine V-to-I is an
* exact 1/10 copy of the coarse one, so the gain ratio is 10 at every corner.
* Sizes are 4 x those of the first cut (ring ~0.53 mA at 4 GHz, tt): the source's own
* noise is mostly white, so its share of the ring current falls as the current rises.
.subckt vco_src vdd vss band0 band1 band2 band3 band4 vc vf nb vr
* band sinks: nmos_lvt l=40n at nb, 4 fins a unit
Nk0  kd  nb  s0  vss nmos_lvt l=40n nfin=4
Nk1  kd  nb  s1  vss nmos_lvt l=40n nfin=8
Nk2  kd  nb  s2  vss nmos_lvt l=40n nfin=16
Nk3  kd  nb  s3  vss nmos_lvt l=40n nfin=32
Nk4  kd  nb  s4  vss nmos_lvt l=40n nfin=64
* fixed base: 3 units; with the cascode bias's IU below, the lowest band reaches 0.9 x 3.6 GHz at
* the fastest point
Nkb  kd  nb  sb  vss nmos_lvt l=40n nfin=12

* band switches in the sinks' sources: 3 fins a sink fin, so every bit drops the same few mV
Ns0  s0  band0 vss vss nmos_lvt l=20n nfin=12
Ns1  s1  band1 vss vss nmos_lvt l=20n nfin=24
Ns2  s2  band2 vss vss nmos_lvt l=20n nfin=48
Ns3  s3  band3 vss vss nmos_lvt l=20n nfin=96
Ns4  s4  band4 vss vss nmos_lvt l=20n nfin=192
Nsb  sb  vdd   vss vss nmos_lvt l=20n nfin=36

* common cascode under pg: pg follows vdd, and the sinks' drains (l=40n) would turn that into
* band current. slvt, Vgs ~0.3 V at the top band, so kd sits ~0.15 V above vss
Nkc  pg  vk  kd  vss nmos_slvt l=40n nfin=128
* cascode gate: 1-fin diode at ~10 uA fed by a PMOS copy of Npb
Nvk  vk  vk  vss vss nmos_lvt l=40n nfin=1
Ncp  vk  pk  vdd vdd pmos_lvt l=40n nfin=4
* 2 pF: the copies' DIBL moved vk 0.13 V per volt of vdd at 100 MHz
Cvk  vk  vss {2p*cfac}
Npb  pk  pk  vdd vdd pmos_lvt l=40n nfin=4
Nbk  pk  nb  vss vss nmos_lvt l=40n nfin=2

* coarse V-to-I: slvt, conducts from vc = 0.2 V; source degenerated, gain ~1/(Rc + 1/gm)
Nc   pg  vc  cs  vss nmos_slvt l=40n nfin=40
Rc   cs  vss {1.72k*rfac}
* fine V-to-I: 1/10 of the coarse one
Nf   pg  vf  fs  vss nmos_slvt l=40n nfin=4
Rf   fs  vss {17.2k*rfac}

* summing diode and output, 1:2, pmos_slvt l=40n, each over its own resistor
* 100 / 50 ohm: ~27 mV at 4 GHz, gm R near 1; more bought little (the resistors' own noise) and
* comes out of the headroom at ss
Rsd  vdd ad  {100*rfac}
Rso  vdd ao  {50*rfac}
Npd  y   pg  ad  vdd pmos_slvt l=40n nfin=480
Npo  x   pg  ao  vdd pmos_slvt l=40n nfin=960
* cascodes at l=80n, twice the fins, so their Vsg stays near the mirror's
Npdc pg  pc  y   vdd pmos_slvt l=80n nfin=960
Npc  vr  pc  x   vdd pmos_slvt l=80n nfin=1920

* cascode gate pc = pg - IU Rb: Npd and Npo run at Vsd ~ IU Rb in every band, since IU R holds.
* 80 mV let a 100 MHz tone through Npo's output conductance; the degeneration now adds to it
Rb   pg  pc  {13k*rfac}
* Nbb under its own cascode: pc follows vdd
Nbc  pc  vk  bc  vss nmos_slvt l=40n nfin=2
Nbb  bc  nb  vss vss nmos_lvt l=40n nfin=2
* pg and pc hold to vdd at 100 MHz against the drains hanging on them to vss
Cbpg pg  vdd {4p*cfac}
Cbpc pc  vdd {4p*cfac}

* wire loads of local nets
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
.ends
