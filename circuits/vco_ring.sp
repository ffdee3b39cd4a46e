* vco_ring: four pseudo-differential current-starved inverter stages with latch inverters.
* Supplied from vr (a PMOS current source, vco_src, above it); vss below. Eight phases:
* p0 p1 p2 p3 n0 n1 n2 n3 at 0 45 90 ... 315 degrees; n_k is the complement of p_k.
* Stage k (k = 1..3): p_k = not n_(k-1), n_k = not p_(k-1); stage 0 closes the loop with a twist:
* p0 = not p3, n0 = not n3. Latch inverters cross-couple p_k and n_k, so the pair is differential;
* even-mode breakers keep the even loop of eight inverters from resting in p_k = n_k (ring latch
* bench).
* Every node carries one main input, one latch input, one latch output and two tap-buffer inputs:
* all eight nodes load alike.
* Lengths: l = 40n (2 x Lmin) on every device: flicker noise falls with gate area, and the ring
* has speed to spare at these loads (f is set by the starving current, not by the devices).
.subckt vco_ring vr vss p0 p1 p2 p3 n0 n1 n2 n3
* Main inverters: 30 fins each side. With the node capacitors below they set vr(I): 4 GHz near
* vr = 0.4 V at tt, so the PMOS source keeps about 0.3 V of headroom; wide devices also keep the
* tap and wire loads a small part of each node (f(I) moves little with wire) and cut mismatch
* (15 mV / sqrt(fins)) for quadrature. Equal P and N fins: the lvt pair is nearly balanced per fin
* at vr = 0.4-0.5 V.
Nm0p p0 p3 vr vr pmos_lvt l=40n nfin=30
Nm0n p0 p3 vss vss nmos_lvt l=40n nfin=30
Nm4p n0 n3 vr vr pmos_lvt l=40n nfin=30
Nm4n n0 n3 vss vss nmos_lvt l=40n nfin=30
Nm1p p1 n0 vr vr pmos_lvt l=40n nfin=30
Nm1n p1 n0 vss vss nmos_lvt l=40n nfin=30
Nm5p n1 p0 vr vr pmos_lvt l=40n nfin=30
Nm5n n1 p0 vss vss nmos_lvt l=40n nfin=30
Nm2p p2 n1 vr vr pmos_lvt l=40n nfin=30
Nm2n p2 n1 vss vss nmos_lvt l=40n nfin=30
Nm6p n2 p1 vr vr pmos_lvt l=40n nfin=30
Nm6n n2 p1 vss vss nmos_lvt l=40n nfin=30
Nm3p p3 n2 vr vr pmos_lvt l=40n nfin=30
Nm3n p3 n2 vss vss nmos_lvt l=40n nfin=30
Nm7p n3 p2 vr vr pmos_lvt l=40n nfin=30
Nm7n n3 p2 vss vss nmos_lvt l=40n nfin=30
* Latch inverters: 12 fins, 0.4 of the main inverter: strong enough that p_k = n_k is not a
* resting state (ring latch bench), weak enough that the main inverters still flip the pair.
Nl0ap n0 p0 vr vr pmos_lvt l=40n nfin=12
Nl0an n0 p0 vss vss nmos_lvt l=40n nfin=12
Nl0bp p0 n0 vr vr pmos_lvt l=40n nfin=12
Nl0bn p0 n0 vss vss nmos_lvt l=40n nfin=12
Nl1ap n1 p1 vr vr pmos_lvt l=40n nfin=12
Nl1an n1 p1 vss vss nmos_lvt l=40n nfin=12
Nl1bp p1 n1 vr vr pmos_lvt l=40n nfin=12
Nl1bn p1 n1 vss vss nmos_lvt l=40n nfin=12
Nl2ap n2 p2 vr vr pmos_lvt l=40n nfin=12
Nl2an n2 p2 vss vss nmos_lvt l=40n nfin=12
Nl2bp p2 n2 vr vr pmos_lvt l=40n nfin=12
Nl2bn p2 n2 vss vss nmos_lvt l=40n nfin=12
Nl3ap n3 p3 vr vr pmos_lvt l=40n nfin=12
Nl3an n3 p3 vss vss nmos_lvt l=40n nfin=12
Nl3bp p3 n3 vr vr pmos_lvt l=40n nfin=12
Nl3bn p3 n3 vss vss nmos_lvt l=40n nfin=12
* Even-mode breakers (ring latch bench, design notes "vco_ring, tapbuf"): the ring is symmetric
* under p <-> n, so a latched state p_k = n_k is an equilibrium that nothing differential disturbs.
* On each stage a stack of two NMOS gated by p_k and n_k pulls p_k down when both are high, and a
* stack of two PMOS pulls p_k up when both are low: that unbalances the pair and the ring's own
* differential gain takes it from there. 6 fins at l=40n: at ss 125 C and 80 uA the latched state
* is stable in every mode unless pushed; 1 fin left it latched there, 2 fins started it in 4 ns,
* 4 fins in 1.3 ns (design notes, section "vco_ring, tapbuf"); 6 fins for margin. While running,
* p_k and n_k are both high or both low only near their crossing at about vr/2, where the stacks
* are in weak inversion, well below their pull at the latched levels. One on every stage, so all
* eight nodes load alike (two breaker gates each) and every stage is pulled the same way.
Nb0n1 p0 n0 bn0 vss nmos_lvt l=40n nfin=6
Nb0n2 bn0 p0 vss vss nmos_lvt l=40n nfin=6
Nb0p1 p0 n0 bp0 vr pmos_lvt l=40n nfin=6
Nb0p2 bp0 p0 vr vr pmos_lvt l=40n nfin=6
Nb1n1 p1 n1 bn1 vss nmos_lvt l=40n nfin=6
Nb1n2 bn1 p1 vss vss nmos_lvt l=40n nfin=6
Nb1p1 p1 n1 bp1 vr pmos_lvt l=40n nfin=6
Nb1p2 bp1 p1 vr vr pmos_lvt l=40n nfin=6
Nb2n1 p2 n2 bn2 vss nmos_lvt l=40n nfin=6
Nb2n2 bn2 p2 vss vss nmos_lvt l=40n nfin=6
Nb2p1 p2 n2 bp2 vr pmos_lvt l=40n nfin=6
Nb2p2 bp2 p2 vr vr pmos_lvt l=40n nfin=6
Nb3n1 p3 n3 bn3 vss nmos_lvt l=40n nfin=6
Nb3n2 bn3 p3 vss vss nmos_lvt l=40n nfin=6
Nb3p1 p3 n3 bp3 vr pmos_lvt l=40n nfin=6
Nb3p2 bp3 p3 vr vr pmos_lvt l=40n nfin=6
* Node capacitors, 4 fF: the bare ring would run near 7 GHz at vr = 0.4 V; with them 4 GHz sits
* near vr = 0.40 V at tt and ss 125 C reaches 4.84 GHz near vr = 0.48 V (ring f(I) bench), and a
* large part of the node capacitance is linear and independent of layout.
Cn0 p0 vss {4f*cfac}
Cn1 p1 vss {4f*cfac}
Cn2 p2 vss {4f*cfac}
Cn3 p3 vss {4f*cfac}
Cn4 n0 vss {4f*cfac}
Cn5 n1 vss {4f*cfac}
Cn6 n2 vss {4f*cfac}
Cn7 n3 vss {4f*cfac}
* Wire loads on the local nets (the phase nodes are ports but are routed inside the block).
Cw0 p0 vss {0.15f*wire}
Cw1 p1 vss {0.15f*wire}
Cw2 p2 vss {0.15f*wire}
Cw3 p3 vss {0.15f*wire}
Cw4 n0 vss {0.15f*wire}
Cw5 n1 vss {0.15f*wire}
Cw6 n2 vss {0.15f*wire}
Cw7 n3 vss {0.15f*wire}
Cwbn0 bn0 vss {0.15f*wire}
Cwbp0 bp0 vss {0.15f*wire}
Cwbn1 bn1 vss {0.15f*wire}
Cwbp1 bp1 vss {0.15f*wire}
Cwbn2 bn2 vss {0.15f*wire}
Cwbp2 bp2 vss {0.15f*wire}
Cwbn3 bn3 vss {0.15f*wire}
Cwbp3 bp3 vss {0.15f*wire}
.ends
