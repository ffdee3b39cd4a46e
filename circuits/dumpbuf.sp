* dumpbuf: unity-gain follower on transistors (the architecture, section Blocks; design review,
* fault R3). Holds a pump's dump node at that pump's output, and buffers vm from the unloaded
* replica divider for the cal ties.
* Two stages. First: slvt NMOS pair (weak inversion, so it works with in down to 0.2 V) on a
* 10 uA tail mirrored from nb, PMOS mirror load. Second: an inverter driven from the high-gain
* node x (class AB: both devices on x, so it sources and sinks far more than it idles).
* Miller capacitor with a nulling resistor, out to x.
.subckt dumpbuf vdd vss nb in out
* tail: nb mirror 1:1 (nfin=2, l=40n as the bias reference) -> 10 uA
Nt   tl  nb  vss vss nmos_lvt l=40n nfin=2
* pair: slvt, 16 fins each at 5 uA: deep weak inversion, Vgs ~0.13 V keeps the tail alive at
* in = 0.2 V and leaves x room at in = 0.5 V; 16 fins also bring the random offset to ~5 mV sigma
Nm1  d   out tl  vss nmos_slvt l=20n nfin=24
Nm2  x   in  tl  vss nmos_slvt l=20n nfin=24
* load mirror: pmos_lvt 2 fins at l=40n (same unit as the output PMOS, x16 below)
Nm3  d   d   vdd vdd pmos_slvt l=40n nfin=4
Nm4  x   d   vdd vdd pmos_slvt l=40n nfin=4
* output: inverter stage, both gates on x (class AB). rvt NMOS at l=40n against lvt PMOS puts
* the stage's trip point at x ~0.41 V at all corners, so with in (and out) at 0.5 V the pair's
* drain x stays ~70 mV above its tail node; quiescent 73-108 uA (ss-ff); either side gives
* hundreds of uA when x moves ~0.1 V
Nm7  out x   vss vss nmos_rvt l=40n nfin=12
Nm8  out x   vdd vdd pmos_slvt l=20n nfin=24
* Miller compensation: gm1/Cc ~ 0.4 GHz against an output pole gm(7+8)/CL ~ 1.5 GHz at 300 fF;
Cc   x   cz  {60f*cfac}
Rz   cz  out {500*rfac}
* wire loads of local nets
Cwtl tl  vss {0.15f*wire}
Cwd  d   vss {0.15f*wire}
Cwx  x   vss {0.15f*wire}
Cwcz cz  vss {0.15f*wire}
.ends
