* Dump buffer (the architecture, section Blocks; design review, fault R3)
* Unity-gain follower: holds a pump's dump node at that pump's output, and buffers vm from the
* unloaded replica divider for the cal ties.
.subckt dumpbuf vdd vss nb in out
* tail: nb 1:1, 10 uA
Nt   tl  nb  vss vss nmos_lvt l=40n nfin=2
* pair: deep weak inversion, Vgs ~0.13 V keeps the tail alive at in = 0.2 V and leaves x
* room at in = 0.5 V
Nm1  d   out tl  vss nmos_slvt l=20n nfin=24
Nm2  x   in  tl  vss nmos_slvt l=20n nfin=24
* load mirror
Nm3  d   d   vdd vdd pmos_slvt l=40n nfin=4
Nm4  x   d   vdd vdd pmos_slvt l=40n nfin=4
* class AB output, both gates on x
* rvt NMOS puts the trip point at x ~0.41 V at all corners, ~70 mV above the tail at
* in = 0.5 V. Idles at 73-108 uA (ss-ff) and gives hundreds of uA when x moves ~0.1 V.
Nm7  out x   vss vss nmos_rvt l=40n nfin=12
Nm8  out x   vdd vdd pmos_slvt l=20n nfin=24
* Miller: gm1/Cc ~0.4 GHz against ~1.5 GHz output pole at 300 fF
Cc   x   cz  {60f*cfac}
Rz   cz  out {500*rfac}
* wire loads
Cwtl tl  vss {0.15f*wire}
Cwd  d   vss {0.15f*wire}
Cwx  x   vss {0.15f*wire}
Cwcz cz  vss {0.15f*wire}
.ends
