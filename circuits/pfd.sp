* pfd: tri-state phase-frequency detector (the architecture, section Blocks).
* Two kit flip-flops with asynchronous reset, D tied high. ref rising sets up, fb rising sets dn;
* when both are set, NOR(qnu, qnd) goes high, passes a delay line and clears both flip-flops, so
* both pumps are on together for the reset delay (40 to 80 ps at every corner) and the detector
* has no dead zone. en low holds both flip-flops in reset (design review, fault R1).
* Each output pair (up/upb, dn/dnb) is made from QN by two matched paths (an inverter against an
* always-on transmission gate) into equal drivers, with weak cross-coupled inverters pulling the
* two edges together, so the current-steering switches see complements with little skew.
.subckt pfd vdd vss en ref fb up upb dn dnb
* state: kit flip-flops, QN low = pump request
xffu vss vdd ref vdd rstn vdd qnu DFFASRHQNx1_ASAP7_75t_R
xffd vss vdd fb  vdd rstn vdd qnd DFFASRHQNx1_ASAP7_75t_R
* reset detect: both QN low -> both high
xboth vss vdd qnu qnd both NOR2xp67_ASAP7_75t_R
* reset delay line: four inverters, 2 fins each at l=20n, each loaded by the next
* (its length sets the overlap; with the NOR gates and the flip-flop's reset-to-QN it gives 40-80 ps)
Nd1p d1 both vdd vdd pmos_lvt l=20n nfin=1
Nd1n d1 both vss vss nmos_lvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=1
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_lvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_lvt l=20n nfin=1
Nd4p bothd d3 vdd vdd pmos_lvt l=20n nfin=1
Nd4n bothd d3 vss vss nmos_lvt l=20n nfin=1
* reset = delayed both, or en low: rstn = NOR(bothd, enb)
xenb vss vdd en enb INVx1_ASAP7_75t_R
xrst vss vdd bothd enb rstn NOR2x1_ASAP7_75t_R
* up pair from qnu. Path A: inverter (qnu -> au1 = Q) then inverter (au2 = QN)
Nau1p au1 qnu vdd vdd pmos_lvt l=20n nfin=1
Nau1n au1 qnu vss vss nmos_lvt l=20n nfin=1
Nau2p au2 au1 vdd vdd pmos_lvt l=20n nfin=2
Nau2n au2 au1 vss vss nmos_lvt l=20n nfin=2
* Path B: always-on transmission gate (delay ~ one inverter) then inverter (bu2 = Q)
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
Nup_p up au2 vdd vdd pmos_lvt l=20n nfin=4
Nup_n up au2 vss vss nmos_lvt l=20n nfin=4
Nupbp upb bu2 vdd vdd pmos_lvt l=20n nfin=4
Nupbn upb bu2 vss vss nmos_lvt l=20n nfin=4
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
Ndn_p dn ad2 vdd vdd pmos_lvt l=20n nfin=4
Ndn_n dn ad2 vss vss nmos_lvt l=20n nfin=4
Ndnbp dnb bd2 vdd vdd pmos_lvt l=20n nfin=4
Ndnbn dnb bd2 vss vss nmos_lvt l=20n nfin=4
* wire load on every local net
Cw1 qnu vss {0.15f*wire}
Cw2 qnd vss {0.15f*wire}
Cw3 both vss {0.15f*wire}
Cw4 d1 vss {0.15f*wire}
Cw5 d2 vss {0.15f*wire}
Cw6 d3 vss {0.15f*wire}
Cw7 bothd vss {0.15f*wire}
Cw8 enb vss {0.15f*wire}
Cw9 rstn vss {0.15f*wire}
Cw10 au1 vss {0.15f*wire}
Cw11 au2 vss {0.15f*wire}
Cw12 bu1 vss {0.15f*wire}
Cw13 bu2 vss {0.15f*wire}
Cw14 ad1 vss {0.15f*wire}
Cw15 ad2 vss {0.15f*wire}
Cw16 bd1 vss {0.15f*wire}
Cw17 bd2 vss {0.15f*wire}
.ends pfd
