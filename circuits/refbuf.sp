* Reference buffer (the architecture, section Blocks)
* Two equal inverters, so most of each stage's rise/fall difference cancels in the duty.
* The load is ~15 fF: the PFD's ref flip-flop, the lock detector and the logic clock (~10 fF).
.subckt refbuf vdd vss in out
* first gate, the architecture's floor: low thermal noise and slew-to-jitter
N1p m1 in vdd vdd pmos_lvt l=20n nfin=8
N1n m1 in vss vss nmos_lvt l=20n nfin=8
* driver: ~15 fF at a few ps of edge
N2p out m1 vdd vdd pmos_lvt l=20n nfin=8
N2n out m1 vss vss nmos_lvt l=20n nfin=8
* wire load
C1 m1 vss {0.15f*wire}
.ends refbuf
