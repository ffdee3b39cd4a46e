* Ring tap buffer (design review, fault R2)
* The first stage is AC-coupled and self-biased, so its gates swing around the trip point of a
* replica inverter whatever vr and vdd are. A latch pair holds the two first-stage outputs
* complementary, so the clock switches where in and inb cross.
.subckt tapbuf vdd vss in inb out
* trip-point replica, 1 fin: its offset moves both gates alike
Nbp vb vb vdd vdd pmos_lvt l=20n nfin=1
Nbn vb vb vss vss nmos_lvt l=20n nfin=1
* coupling caps, ~2 x the gate load with its Miller part
Cca in g1 {8f*cfac}
Ccb inb g2 {8f*cfac}
* bias resistors, ~0.5 ns with the gate load
* The droop is the same on both half cycles, so it costs no duty.
Rfa vb g1 {50k*rfac}
Rfb vb g2 {50k*rfac}
* stage 1: its offset sets the tap's quadrature error
* 2 fins gave 1.1 to 4.0 deg over 12 draws, 8 fins 0.3 to 1.9 (quad bench deck, tt)
N1xp x g1 vdd vdd pmos_lvt l=20n nfin=8
N1xn x g1 vss vss nmos_lvt l=20n nfin=8
N1yp y g2 vdd vdd pmos_lvt l=20n nfin=8
N1yn y g2 vss vss nmos_lvt l=20n nfin=8
* latch pair, half the stage: weak enough for no hysteresis
N2xp x y vdd vdd pmos_lvt l=20n nfin=4
N2xn x y vss vss nmos_lvt l=20n nfin=4
N2yp y x vdd vdd pmos_lvt l=20n nfin=4
N2yn y x vss vss nmos_lvt l=20n nfin=4
* stage 2 and its latch pair, a quarter
N3up u x vdd vdd pmos_lvt l=20n nfin=8
N3un u x vss vss nmos_lvt l=20n nfin=8
N3wp w y vdd vdd pmos_lvt l=20n nfin=8
N3wn w y vss vss nmos_lvt l=20n nfin=8
N4up u w vdd vdd pmos_lvt l=20n nfin=2
N4un u w vss vss nmos_lvt l=20n nfin=2
N4wp w u vdd vdd pmos_lvt l=20n nfin=2
N4wn w u vss vss nmos_lvt l=20n nfin=2
* driver: 20 fF lane at 4.4 GHz, dummy on u
* 12 PMOS fins against 10 match rise and fall over the corners (tap duty bench; design notes,
* section "vco_ring, tapbuf")
N5p out w vdd vdd pmos_lvt l=20n nfin=12
N5n out w vss vss nmos_lvt l=20n nfin=10
N6p e u vdd vdd pmos_lvt l=20n nfin=12
N6n e u vss vss nmos_lvt l=20n nfin=10
* dummy lane as on out: u sees w's Miller load; unloaded, e outran a 2 ps step at ff
Cde e vss {20f*cfac}
* wire loads
Cwvb vb vss {0.15f*wire}
Cwg1 g1 vss {0.15f*wire}
Cwg2 g2 vss {0.15f*wire}
Cwx x vss {0.15f*wire}
Cwy y vss {0.15f*wire}
Cwu u vss {0.15f*wire}
Cww w vss {0.15f*wire}
Cwe e vss {0.15f*wire}
.ends
