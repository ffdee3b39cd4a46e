* pfd: tri-state phase-frequency detector (the architecture, section Blocks).
* Two kit flip-flops with asynchronous set, D tied low: ref rising clears Q (QN = up goes high),
* fb rising raises dn the same way. When both are high, one AOI gate pulls both flip-flops' SETN
* low and QN falls, so both pumps are on together for the reset loop's delay (no dead zone).
* Why set and not reset: in the kit's DFFASRHQNx1 SETN-to-QN is the faster path (47/69/33 ps at
* tt/ss/ff against 73/103/52 ps for RESETN-to-QN, schematic, a scratch characterisation deck
* not kept in the project). The loop has no added delay line: the loop alone is already past
* the 80 ps limit at ss (design notes: the reset delay limit is not met with the kit's flip-flop).
* en low holds both flip-flops set (QN low: no pump request) (design review, fault R1).
* Each output pair (up/upb, dn/dnb) is made from QN by two matched paths (an inverter against an
* always-on transmission gate) into equal drivers, with weak cross-coupled inverters pulling the
* two edges together, so the current-steering switches see complements with little skew.
.subckt pfd vdd vss en ref fb up upb dn dnb
* state: kit flip-flops, QN high = pump request
xffu vss vdd ref vss vdd setn qnu DFFASRHQNx1_ASAP7_75t_R
xffd vss vdd fb  vss vdd setn qnd DFFASRHQNx1_ASAP7_75t_R
* reset (through SETN): setn = not(qnu and qnd, or en low), one gate for the shortest loop
xenb vss vdd en enb INVx1_ASAP7_75t_R
xset vss vdd qnd qnu enb setn AOI21xp5_ASAP7_75t_R
* up pair from qnu (= up). Path A: inverter (au1 = not up) then inverter (au2 = up)
Nau1p au1 qnu vdd vdd pmos_lvt l=20n nfin=1
Nau1n au1 qnu vss vss nmos_lvt l=20n nfin=1
Nau2p au2 au1 vdd vdd pmos_lvt l=20n nfin=2
Nau2n au2 au1 vss vss nmos_lvt l=20n nfin=2
* Path B: always-on transmission gate (delay ~ one inverter, bu1 = up) then inverter (bu2 = not up)
Ntup qnu vss bu1 vdd pmos_lvt l=20n nfin=1
Ntun qnu vdd bu1 vss nmos_lvt l=20n nfin=1
Nbu2p bu2 bu1 vdd vdd pmos_lvt l=20n nfin=2
Nbu2n bu2 bu1 vss vss nmos_lvt l=20n nfin=2
* weak cross-coupled pair (1 fin, l=40n: a quarter of the path strength) aligns au2 and bu2
Nxu1p bu2 au2 vdd vdd pmos_lvt l=40n nfin=1
Nxu1n bu2 au2 vss vss nmos_lvt l=40n nfin=1
Nxu2p au2 bu2 vdd vdd pmos_lvt l=40n nfin=1
Nxu2n au2 bu2 vss vss nmos_lvt l=40n nfin=1
* drivers: 4 fins each for ~10 fF (two pump switch gates, lock detector input, wire)
Nup_p upb au2 vdd vdd pmos_lvt l=20n nfin=4
Nup_n upb au2 vss vss nmos_lvt l=20n nfin=4
Nupbp up bu2 vdd vdd pmos_lvt l=20n nfin=4
Nupbn up bu2 vss vss nmos_lvt l=20n nfin=4
* dn pair from qnd, same as the up pair
Nad1p ad1 qnd vdd vdd pmos_lvt l=20n nfin=1
Nad1n ad1 qnd vss vss nmos_lvt l=20n nfin=1
Nad2p ad2 ad1 vdd vdd pmos_lvt l=20n nfin=2
Nad2n ad2 ad1 vss vss nmos_lvt l=20n nfin=2
Ntdp qnd vss bd1 vdd pmos_lvt l=20n nfin=1
Ntdn qnd vdd bd1 vss nmos_lvt l=20n nfin=1
Nbd2p bd2 bd1 vdd vdd pmos_lvt l=20n nfin=2
Nbd2n bd2 bd1 vss vss nmos_lvt l=20n nfin=2
Nxd1p bd2 ad2 vdd vdd pmos_lvt l=40n nfin=1
Nxd1n bd2 ad2 vss vss nmos_lvt l=40n nfin=1
Nxd2p ad2 bd2 vdd vdd pmos_lvt l=40n nfin=1
Nxd2n ad2 bd2 vss vss nmos_lvt l=40n nfin=1
Ndn_p dnb ad2 vdd vdd pmos_lvt l=20n nfin=4
Ndn_n dnb ad2 vss vss nmos_lvt l=20n nfin=4
Ndnbp dn bd2 vdd vdd pmos_lvt l=20n nfin=4
Ndnbn dn bd2 vss vss nmos_lvt l=20n nfin=4
* wire load on every local net
Cw1 qnu vss {0.15f*wire}
Cw2 qnd vss {0.15f*wire}
Cw8 enb vss {0.15f*wire}
Cw9 setn vss {0.15f*wire}
Cw10 au1 vss {0.15f*wire}
Cw11 au2 vss {0.15f*wire}
Cw12 bu1 vss {0.15f*wire}
Cw13 bu2 vss {0.15f*wire}
Cw14 ad1 vss {0.15f*wire}
Cw15 ad2 vss {0.15f*wire}
Cw16 bd1 vss {0.15f*wire}
Cw17 bd2 vss {0.15f*wire}
.ends pfd
