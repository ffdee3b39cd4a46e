* Fine loop filter
* Passive third order (the architecture, section Loop equations). An equal divider R4 = R5
* from vq, an RC copy of vdd, holds the pump node at mid-rail, and Rp = R4 || R5 is the fine
* path's proportional resistance (I1 Rp ~ 300 uA x 6.7 kohm ~ 2 V, wc ~ 2 pi x 7 MHz).
* The filter poles sit at about 10 wc or above, below the 12 wc of design review fault R7,
* because C1 must keep the fine pump linear over a phase kick (design review, T10).
.subckt lf_fine vdd vss in vf vmref cal vm
* vq, RC copy of vdd
* 28.7 uA load drops 1.6 % of vdd (budget 2 %) at every corner, since every R scales alike
* corner 1.2 MHz (tt) to 1.9 MHz (ff), under the 2 MHz budget
Rq   vdd  vq   {400*rfac}
Cq   vq   vss  {330p*cfac}
* mid-rail divider, Rp = 6.7 kohm
R4   vq   in   {13.4k*rfac}
R5   in   vss  {13.4k*rfac}
* first pole, ~20 fF of drains and wire on top
* 240 fF: 95 % of the charge at 100 ps of error (80 fF: 76 %)
* lower pole 75 MHz (tt), 52 MHz with R and C at 1.2 x
C1   in   vss  {240f*cfac}
* second section to vf
* R3 >> Rp and C3 << C1 keep the second pole well above the first and the step that a pump
* pulse leaves on vf small. C3 is 20 x the gate and switch loads on vf.
R3   in   vf   {15k*rfac}
C3   vf   vss  {40f*cfac}
* replica divider, buffered into vm outside
* vmref = vq/2, the DC level of in; 2.6 uA adds 0.15 % to the vq drop
R6   vq   vmref {134k*rfac}
R7   vmref vss  {134k*rfac}
* calb, four switch gates (~1 fF)
Nicp calb cal vdd vdd pmos_lvt l=20n nfin=2
Nicn calb cal vss vss nmos_lvt l=20n nfin=2
* cal ties
* slvt, because mid-rail leaves only 0.35 V of gate drive: 2.3 kohm (tt), 3.3 kohm (ss),
* lf_fine bench. Kept small so their charge injection at release (~0.1 fC, an unsimulated
* estimate) moves vf a few mV at most. Off, both gates are 0.35 V beyond their sources, so
* the leakage is negligible against I1.
Ntvn vf   cal  vm   vss nmos_slvt l=20n nfin=2
Ntvp vf   calb vm   vdd pmos_slvt l=20n nfin=2
Ntin in   cal  vm   vss nmos_slvt l=20n nfin=2
Ntip in   calb vm   vdd pmos_slvt l=20n nfin=2
* wire loads
Cwq  vq   vss  {0.15f*wire}
Cwcb calb vss  {0.15f*wire}
.ends lf_fine
