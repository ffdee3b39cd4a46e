* refbuf: reference buffer (the architecture, section Blocks). Two inverters, non-inverting:
* out follows in. Input is the 225-275 MHz reference through the pad's kit buffer; out drives
* the PFD's ref flip-flop, the lock detector (its delay line and retiming flip-flop) and the
* logic's clock (~10 fF), ~15 fF in all.
* Duty: each stage's rise and fall differ a little; two equal stages cancel most of it.
.subckt refbuf vdd vss in out
* first gate: 8 fins per device (the architecture's floor: a wide first gate keeps its
* thermal noise and the input's slew-to-jitter conversion low)
N1p m1 in vdd vdd pmos_lvt l=20n nfin=8
N1n m1 in vss vss nmos_lvt l=20n nfin=8
* driver: 8 fins per device, ~15 fF at a few ps of edge, and the same P/N ratio as the first gate
N2p out m1 vdd vdd pmos_lvt l=20n nfin=8
N2n out m1 vss vss nmos_lvt l=20n nfin=8
* wire load on the local net
C1 m1 vss {0.15f*wire}
.ends refbuf
