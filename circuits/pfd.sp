* Phase-frequency detector (the architecture, section Blocks)
* Two kit flip-flops with asynchronous set and D tied low: ref rising raises qnu, fb rising
* raises qnd. A C-element of qnu and qnd, through a delay line of slvt gates, raises blank,
* which ends both pulses at once and sets both flip-flops. Blank falls only after both QN
* have fallen, so no output can glitch while they fall at different times.
* Blank ends the pulse, not QN, because the kit flip-flop's SETN-to-QN (47 / 69 / 33 ps at
* tt / ss / ff) spans x2.1 from ff to ss and no 40-80 ps overlap window holds that spread.
* The slvt delay line spreads x1.55 (scratch characterisation deck, not kept; design notes).
* The flip-flop's set runs in parallel with the pulse and only limits how soon the next edge
* is seen.
* en low holds SETN low, so up = dn = 0 (design review, fault R1).
* Each output pair is made from one node by an inverter path and a transmission-gate path,
* with cross-coupled inverters pulling the complements together.
.subckt pfd vdd vss en ref fb up upb dn dnb
* state, QN high = pump request
xffu vss vdd ref vss vdd setn qnu DFFASRHQNx1_ASAP7_75t_R
xffd vss vdd fb  vss vdd setn qnd DFFASRHQNx1_ASAP7_75t_R
* C-element (inverting), fast on the later QN edge
Ncp1 cp1 qnu vdd vdd pmos_slvt l=20n nfin=2
Ncp2 cb  qnd cp1 vdd pmos_slvt l=20n nfin=2
Ncn1 cb  qnu cn1 vss nmos_slvt l=20n nfin=2
Ncn2 cn1 qnd vss vss nmos_slvt l=20n nfin=2
* c and a weak keeper on cb, for while only one QN is high
Ncip c   cb  vdd vdd pmos_slvt l=20n nfin=2
Ncin c   cb  vss vss nmos_slvt l=20n nfin=2
Nckp cb  c   vdd vdd pmos_rvt  l=40n nfin=1
Nckn cb  c   vss vss nmos_rvt  l=40n nfin=1
* delay line, gate-loaded
* Gate load tracks the corner with the drive: x1.55 from ff to ss against x1.75 with wire
* load (scratch deck).
Nd1p d1 c  vdd vdd pmos_slvt l=20n nfin=1
Nd1n d1 c  vss vss nmos_slvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_slvt l=20n nfin=1
Nd2n d2 d1 vss vss nmos_slvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_slvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_slvt l=20n nfin=1
Nd4p cd d3 vdd vdd pmos_slvt l=20n nfin=1
Nd4n cd d3 vss vss nmos_slvt l=20n nfin=1
Nk1n vss d1 vss vss nmos_slvt l=20n nfin=3
Nk1p vdd d1 vdd vdd pmos_slvt l=20n nfin=3
Nk2n vss d2 vss vss nmos_slvt l=20n nfin=3
Nk2p vdd d2 vdd vdd pmos_slvt l=20n nfin=3
Nk3n vss d3 vss vss nmos_slvt l=20n nfin=3
Nk3p vdd d3 vdd vdd pmos_slvt l=20n nfin=3
Nk4n vss cd vss vss nmos_slvt l=20n nfin=3
Nk4p vdd cd vdd vdd pmos_slvt l=20n nfin=3
* bdn = not(c and cd)
* Blank rises one line delay after c but falls one gate after c, to release SETN soon.
Nbnp1 bdn c  vdd vdd pmos_slvt l=20n nfin=2
Nbnp2 bdn cd vdd vdd pmos_slvt l=20n nfin=2
Nbnn1 bdn c  bn1 vss nmos_slvt l=20n nfin=2
Nbnn2 bn1 cd vss vss nmos_slvt l=20n nfin=2
* bd = blank
Nbdp bd bdn vdd vdd pmos_slvt l=20n nfin=2
Nbdn bd bdn vss vss nmos_slvt l=20n nfin=2
* setn = not(blank or not en), ~1 fF a flip-flop
Nenp enb en vdd vdd pmos_slvt l=20n nfin=1
Nenn enb en vss vss nmos_slvt l=20n nfin=1
Nsp1 sp1  bd  vdd vdd pmos_slvt l=20n nfin=3
Nsp2 setn enb sp1 vdd pmos_slvt l=20n nfin=3
Nsn1 setn bd  vss vss nmos_slvt l=20n nfin=3
Nsn2 setn enb vss vss nmos_slvt l=20n nfin=3
* up pair, su = not up
Nsup1 su qnu vdd vdd pmos_slvt l=20n nfin=3
Nsup2 su bdn vdd vdd pmos_slvt l=20n nfin=3
Nsun1 su qnu su1 vss nmos_slvt l=20n nfin=3
Nsun2 su1 bdn vss vss nmos_slvt l=20n nfin=3
* path A: au1 = up, au2 = not up
Nau1p au1 su  vdd vdd pmos_slvt l=20n nfin=2
Nau1n au1 su  vss vss nmos_slvt l=20n nfin=2
Nau2p au2 au1 vdd vdd pmos_slvt l=20n nfin=3
Nau2n au2 au1 vss vss nmos_slvt l=20n nfin=3
* path B: bu1 = not up, bu2 = up
Ntup su  vss bu1 vdd pmos_slvt l=20n nfin=2
Ntun su  vdd bu1 vss nmos_slvt l=20n nfin=2
Nbu2p bu2 bu1 vdd vdd pmos_slvt l=20n nfin=3
Nbu2n bu2 bu1 vss vss nmos_slvt l=20n nfin=3
* cross-coupled pairs: the earlier path pulls the later
Nxu1p bu1 au1 vdd vdd pmos_slvt l=20n nfin=1
Nxu1n bu1 au1 vss vss nmos_slvt l=20n nfin=1
Nxu2p au1 bu1 vdd vdd pmos_slvt l=20n nfin=1
Nxu2n au1 bu1 vss vss nmos_slvt l=20n nfin=1
Nxu3p bu2 au2 vdd vdd pmos_slvt l=20n nfin=2
Nxu3n bu2 au2 vss vss nmos_slvt l=20n nfin=2
Nxu4p au2 bu2 vdd vdd pmos_slvt l=20n nfin=2
Nxu4n au2 bu2 vss vss nmos_slvt l=20n nfin=2
* drivers: two pump switch gates (~10 fF) and the lock detector
Nup_p up  au2 vdd vdd pmos_slvt l=20n nfin=10
Nup_n up  au2 vss vss nmos_slvt l=20n nfin=10
Nupbp upb bu2 vdd vdd pmos_slvt l=20n nfin=10
Nupbn upb bu2 vss vss nmos_slvt l=20n nfin=10
* output cross-coupled pair
Nxu5p upb up  vdd vdd pmos_slvt l=20n nfin=4
Nxu5n upb up  vss vss nmos_slvt l=20n nfin=4
Nxu6p up  upb vdd vdd pmos_slvt l=20n nfin=4
Nxu6n up  upb vss vss nmos_slvt l=20n nfin=4
* dn pair, as the up pair
Nsdp1 sd qnd vdd vdd pmos_slvt l=20n nfin=3
Nsdp2 sd bdn vdd vdd pmos_slvt l=20n nfin=3
Nsdn1 sd qnd sd1 vss nmos_slvt l=20n nfin=3
Nsdn2 sd1 bdn vss vss nmos_slvt l=20n nfin=3
Nad1p ad1 sd  vdd vdd pmos_slvt l=20n nfin=2
Nad1n ad1 sd  vss vss nmos_slvt l=20n nfin=2
Nad2p ad2 ad1 vdd vdd pmos_slvt l=20n nfin=3
Nad2n ad2 ad1 vss vss nmos_slvt l=20n nfin=3
Ntdp sd  vss bd1 vdd pmos_slvt l=20n nfin=2
Ntdn sd  vdd bd1 vss nmos_slvt l=20n nfin=2
Nbd2p bd2 bd1 vdd vdd pmos_slvt l=20n nfin=3
Nbd2n bd2 bd1 vss vss nmos_slvt l=20n nfin=3
Nxd1p bd1 ad1 vdd vdd pmos_slvt l=20n nfin=1
Nxd1n bd1 ad1 vss vss nmos_slvt l=20n nfin=1
Nxd2p ad1 bd1 vdd vdd pmos_slvt l=20n nfin=1
Nxd2n ad1 bd1 vss vss nmos_slvt l=20n nfin=1
Nxd3p bd2 ad2 vdd vdd pmos_slvt l=20n nfin=2
Nxd3n bd2 ad2 vss vss nmos_slvt l=20n nfin=2
Nxd4p ad2 bd2 vdd vdd pmos_slvt l=20n nfin=2
Nxd4n ad2 bd2 vss vss nmos_slvt l=20n nfin=2
Ndn_p dn  ad2 vdd vdd pmos_slvt l=20n nfin=10
Ndn_n dn  ad2 vss vss nmos_slvt l=20n nfin=10
Ndnbp dnb bd2 vdd vdd pmos_slvt l=20n nfin=10
Ndnbn dnb bd2 vss vss nmos_slvt l=20n nfin=10
* output cross-coupled pair
* The out and dump switch gates load each pair unequally, so this pair holds the crossings
* together after the loads.
Nxd5p dnb dn  vdd vdd pmos_slvt l=20n nfin=4
Nxd5n dnb dn  vss vss nmos_slvt l=20n nfin=4
Nxd6p dn  dnb vdd vdd pmos_slvt l=20n nfin=4
Nxd6n dn  dnb vss vss nmos_slvt l=20n nfin=4
* wire loads
Cw1  qnu  vss {0.15f*wire}
Cw2  qnd  vss {0.15f*wire}
Cw3  cp1  vss {0.15f*wire}
Cw4  cb   vss {0.15f*wire}
Cw5  cn1  vss {0.15f*wire}
Cw6  c    vss {0.15f*wire}
Cw7  d1   vss {0.15f*wire}
Cw8  d2   vss {0.15f*wire}
Cw9  d3   vss {0.15f*wire}
Cw10 cd   vss {0.15f*wire}
Cw11 bdn  vss {0.15f*wire}
Cw12 bn1  vss {0.15f*wire}
Cw13 bd   vss {0.15f*wire}
Cw14 enb  vss {0.15f*wire}
Cw15 sp1  vss {0.15f*wire}
Cw16 setn vss {0.15f*wire}
Cw17 su   vss {0.15f*wire}
Cw18 su1  vss {0.15f*wire}
Cw19 au1  vss {0.15f*wire}
Cw20 au2  vss {0.15f*wire}
Cw21 bu1  vss {0.15f*wire}
Cw22 bu2  vss {0.15f*wire}
Cw23 sd   vss {0.15f*wire}
Cw24 sd1  vss {0.15f*wire}
Cw25 ad1  vss {0.15f*wire}
Cw26 ad2  vss {0.15f*wire}
Cw27 bd1  vss {0.15f*wire}
Cw28 bd2  vss {0.15f*wire}
.ends pfd
