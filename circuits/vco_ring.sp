* Four-stage ring oscillator
* Pseudo-differential, current-starved, with phases p0 to p3 and n0 to n3 at 0 to 315 degrees
* (n_k is the complement of p_k). Stage 0 closes the loop with a twist (p0 = not p3,
* n0 = not n3). Latch inverters cross-couple p_k and n_k, and even-mode breakers keep the even
* loop of eight inverters from resting in p_k = n_k (ring latch bench).
* Every node carries the same gates, so all eight load alike. l=40n throughout, for flicker.
* The ring has no node capacitors, so f(vr) hardly moves over the corners. With 4 fF node
* capacitors it needed vr ~0.44 V at 4 GHz at ss 125 C, leaving the source no headroom, and f
* moved with 1/(rfac cfac).
.subckt vco_ring vr vss p0 p1 p2 p3 n0 n1 n2 n3
* main inverters, ~0.53 mA at 4 GHz (tt)
Nm0p p0 p3 vr vr pmos_lvt l=40n nfin=192
Nm0n p0 p3 vss vss nmos_lvt l=40n nfin=192
Nm4p n0 n3 vr vr pmos_lvt l=40n nfin=192
Nm4n n0 n3 vss vss nmos_lvt l=40n nfin=192
Nm1p p1 n0 vr vr pmos_lvt l=40n nfin=192
Nm1n p1 n0 vss vss nmos_lvt l=40n nfin=192
Nm5p n1 p0 vr vr pmos_lvt l=40n nfin=192
Nm5n n1 p0 vss vss nmos_lvt l=40n nfin=192
Nm2p p2 n1 vr vr pmos_lvt l=40n nfin=192
Nm2n p2 n1 vss vss nmos_lvt l=40n nfin=192
Nm6p n2 p1 vr vr pmos_lvt l=40n nfin=192
Nm6n n2 p1 vss vss nmos_lvt l=40n nfin=192
Nm3p p3 n2 vr vr pmos_lvt l=40n nfin=192
Nm3n p3 n2 vss vss nmos_lvt l=40n nfin=192
Nm7p n3 p2 vr vr pmos_lvt l=40n nfin=192
Nm7n n3 p2 vss vss nmos_lvt l=40n nfin=192

* latch inverters, 0.4 of the main
Nl0ap n0 p0 vr vr pmos_lvt l=40n nfin=80
Nl0an n0 p0 vss vss nmos_lvt l=40n nfin=80
Nl0bp p0 n0 vr vr pmos_lvt l=40n nfin=80
Nl0bn p0 n0 vss vss nmos_lvt l=40n nfin=80
Nl1ap n1 p1 vr vr pmos_lvt l=40n nfin=80
Nl1an n1 p1 vss vss nmos_lvt l=40n nfin=80
Nl1bp p1 n1 vr vr pmos_lvt l=40n nfin=80
Nl1bn p1 n1 vss vss nmos_lvt l=40n nfin=80
Nl2ap n2 p2 vr vr pmos_lvt l=40n nfin=80
Nl2an n2 p2 vss vss nmos_lvt l=40n nfin=80
Nl2bp p2 n2 vr vr pmos_lvt l=40n nfin=80
Nl2bn p2 n2 vss vss nmos_lvt l=40n nfin=80
Nl3ap n3 p3 vr vr pmos_lvt l=40n nfin=80
Nl3an n3 p3 vss vss nmos_lvt l=40n nfin=80
Nl3bp p3 n3 vr vr pmos_lvt l=40n nfin=80
Nl3bn p3 n3 vss vss nmos_lvt l=40n nfin=80

* even-mode breakers, 0.2 of the main
* They pull p_k away from n_k when both sit at one rail, and conduct only weakly near the
* crossing while running. 64 or 96 fins only loaded the nodes (ring latch bench, ss 125 C).
Nb0n1 p0 n0 bn0 vss nmos_lvt l=40n nfin=40
Nb0n2 bn0 p0 vss vss nmos_lvt l=40n nfin=40
Nb0p1 p0 n0 bp0 vr pmos_lvt l=40n nfin=40
Nb0p2 bp0 p0 vr vr pmos_lvt l=40n nfin=40
Nb1n1 p1 n1 bn1 vss nmos_lvt l=40n nfin=40
Nb1n2 bn1 p1 vss vss nmos_lvt l=40n nfin=40
Nb1p1 p1 n1 bp1 vr pmos_lvt l=40n nfin=40
Nb1p2 bp1 p1 vr vr pmos_lvt l=40n nfin=40
Nb2n1 p2 n2 bn2 vss nmos_lvt l=40n nfin=40
Nb2n2 bn2 p2 vss vss nmos_lvt l=40n nfin=40
Nb2p1 p2 n2 bp2 vr pmos_lvt l=40n nfin=40
Nb2p2 bp2 p2 vr vr pmos_lvt l=40n nfin=40
Nb3n1 p3 n3 bn3 vss nmos_lvt l=40n nfin=40
Nb3n2 bn3 p3 vss vss nmos_lvt l=40n nfin=40
Nb3p1 p3 n3 bp3 vr pmos_lvt l=40n nfin=40
Nb3p2 bp3 p3 vr vr pmos_lvt l=40n nfin=40

* wire loads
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
