* tapbuf: ring tap buffer, ring swing (0..vr) to a rail-to-rail clock on vdd; out in phase with in.
* The first stage is AC-coupled and self-biased (design review, fault R2): in and inb reach two
* inverter gates through series capacitors, and both gates rest at the trip point of a
* diode-connected replica inverter. The gates swing around that trip point whatever vr and vdd
* are, and a latch pair holds the two first-stage outputs complementary, so the clock switches
* where in and inb cross. Two more stages square the edges and drive the lane.
.subckt tapbuf vdd vss in inb out
* Replica inverter, input tied to output: its output vb is the trip point of the first-stage
* inverters (same P:N ratio and length). 1 fin each: it only sets a voltage, and its offset
* moves both gates alike.
Nbp vb vb vdd vdd pmos_lvt l=20n nfin=1
Nbn vb vb vss vss nmos_lvt l=20n nfin=1
* Coupling capacitors 8 fF: about twice the first stage's gate load (with its Miller part), so
* most of the ring swing reaches the gates.
Cca in g1 {8f*cfac}
Ccb inb g2 {8f*cfac}
* Bias resistors 50 kohm: about 0.5 ns with the gate load, longer than a ring period; the droop
* is the same on both half cycles, so it costs no duty.
Rfa vb g1 {50k*rfac}
Rfb vb g2 {50k*rfac}
* Stage 1, 8 fins: its threshold offset over the gate's slope is the tap's share of quadrature
* error. 2 fins gave 1.1 to 4.0 deg over 12 draws, 8 fins 0.3 to 1.9 (quad bench deck, tt).
N1xp x g1 vdd vdd pmos_lvt l=20n nfin=8
N1xn x g1 vss vss nmos_lvt l=20n nfin=8
N1yp y g2 vdd vdd pmos_lvt l=20n nfin=8
N1yn y g2 vss vss nmos_lvt l=20n nfin=8
* Latch pair on x and y, half the stage: holds them complementary without hysteresis that would
* stop a small swing from flipping them.
N2xp x y vdd vdd pmos_lvt l=20n nfin=4
N2xn x y vss vss nmos_lvt l=20n nfin=4
N2yp y x vdd vdd pmos_lvt l=20n nfin=4
N2yn y x vss vss nmos_lvt l=20n nfin=4
* Stage 2, 8 fins, and its latch pair, a quarter: keeps u and w crossing together.
N3up u x vdd vdd pmos_lvt l=20n nfin=8
N3un u x vss vss nmos_lvt l=20n nfin=8
N3wp w y vdd vdd pmos_lvt l=20n nfin=8
N3wn w y vss vss nmos_lvt l=20n nfin=8
N4up u w vdd vdd pmos_lvt l=20n nfin=2
N4un u w vss vss nmos_lvt l=20n nfin=2
N4wp w u vdd vdd pmos_lvt l=20n nfin=2
N4wn w u vss vss nmos_lvt l=20n nfin=2
* Driver: 20 fF lane at 4.4 GHz. NMOS 10 fins; PMOS 12 fins balances the
* weaker pmos_lvt so rise and fall delays match over the corners (duty figures: the tap duty
* bench, design notes, section "vco_ring, tapbuf").
* The dummy driver on u loads u as the driver loads w.
N5p out w vdd vdd pmos_lvt l=20n nfin=12
N5n out w vss vss nmos_lvt l=20n nfin=10
N6p e u vdd vdd pmos_lvt l=20n nfin=12
N6n e u vss vss nmos_lvt l=20n nfin=10
* Wire loads on every local net.
Cwvb vb vss {0.15f*wire}
Cwg1 g1 vss {0.15f*wire}
Cwg2 g2 vss {0.15f*wire}
Cwx x vss {0.15f*wire}
Cwy y vss {0.15f*wire}
Cwu u vss {0.15f*wire}
Cww w vss {0.15f*wire}
Cwe e vss {0.15f*wire}
.ends
