* tapbuf: ring tap buffer, ring swing (0..vr) to a rail-to-rail clock on vdd; out in phase with in.
* The first stage is AC-coupled and self-biased (design review, fault R2): in and inb reach two
* inverter gates through series capacitors, and both gates rest at the trip point of a
* diode-connected replica inverter. The gates swing around that trip point whatever vr and vdd
* are, and a latch pair holds the two first-stage outputs complementary, so the clock switches
* where in and inb cross. Two more stages square the edges and drive the lane.
.subckt tapbuf vdd vss in inb out
* Replica inverter, input tied to output: its output vb is the trip point of the first-stage
* inverters (same P:N ratio and length). 1 fin each: it only sets a voltage.
Nbp vb vb vdd vdd pmos_lvt l=20n nfin=1
Nbn vb vb vss vss nmos_lvt l=20n nfin=1
* Coupling capacitors 4 fF: several times the first-stage gate and wire capacitance, so most of
* the ring swing reaches the gates, yet small beside the ring's own node capacitance.
Cca in g1 {4f*cfac}
Ccb inb g2 {4f*cfac}
* Bias resistors 100 kohm: with about 5 fF on each gate, a time constant near 0.5 ns, longer than
* a ring period; the droop it gives is the same on both half cycles, so it costs no duty.
Rfa vb g1 {100k*rfac}
Rfb vb g2 {100k*rfac}
* Stage 1, 2 fins: twice the replica (same trip point), enough gain at the trip point to
* reach near rail from a 0.25-0.45 V input swing. Open: its threshold mismatch sets the tap's
* share of quadrature error, above the limit in an estimate (design notes, "vco_ring, tapbuf").
N1xp x g1 vdd vdd pmos_lvt l=20n nfin=2
N1xn x g1 vss vss nmos_lvt l=20n nfin=2
N1yp y g2 vdd vdd pmos_lvt l=20n nfin=2
N1yn y g2 vss vss nmos_lvt l=20n nfin=2
* Latch pair on x and y, half the stage: holds them complementary without hysteresis that would
* stop a small swing from flipping them.
N2xp x y vdd vdd pmos_lvt l=20n nfin=1
N2xn x y vss vss nmos_lvt l=20n nfin=1
N2yp y x vdd vdd pmos_lvt l=20n nfin=1
N2yn y x vss vss nmos_lvt l=20n nfin=1
* Stage 2, 4 fins: a fanout near 3 between the 2-fin first stage and the 22-fin driver; a second
* latch pair keeps u and w crossing together.
N3up u x vdd vdd pmos_lvt l=20n nfin=4
N3un u x vss vss nmos_lvt l=20n nfin=4
N3wp w y vdd vdd pmos_lvt l=20n nfin=4
N3wn w y vss vss nmos_lvt l=20n nfin=4
N4up u w vdd vdd pmos_lvt l=20n nfin=1
N4un u w vss vss nmos_lvt l=20n nfin=1
N4wp w u vdd vdd pmos_lvt l=20n nfin=1
N4wn w u vss vss nmos_lvt l=20n nfin=1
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
