* lf_fine: the fine path's passive third-order loop filter (the architecture, section Loop equations).
* The pump node `in` is held at mid-rail by an equal divider R4 = R5 from vq, an RC-filtered copy of
* vdd used only for this bias; Rp = R4 || R5 is the proportional resistance of the fine path
* (I1 * Rp ~ 300 uA x 6.7 kohm ~ 2 V, wc ~ 2 pi x 7 MHz). C1 on `in` and the section R3-C3 to vf
* filter the pump's pulses; both filter poles sit at >= 12 wc (84 MHz) with R and C at 1.2 x
* (design review, fault R7). vmref: an unloaded replica divider from vq (10 x R4), buffered into vm
* by a dumpbuf outside this block. cal high ties `in` and vf to vm through transmission gates.
* Ports: vdd vss in vf vmref cal vm
.subckt lf_fine vdd vss in vf vmref cal vm
* --- vq: RC copy of vdd. Load = R4 + R5 (26.8 k) || replica (268 k) = 28.7 uA at tt; Rq = 400 ohm
* drops 11.5 mV = 1.6 % of vdd (budget 2 %; every R scales with rfac, so the fraction holds at every
* corner). Cq = 330 pF puts the corner at 1.2 MHz at tt and 1.9 MHz at ff (R and C at 0.8 x),
* under the 2 MHz budget at every corner.
Rq   vdd  vq   {400*rfac}
Cq   vq   vss  {330p*cfac}
* --- mid-rail divider of the pump node: R4 = R5, Rp = 6.7 kohm
R4   vq   in   {13.4k*rfac}
R5   in   vss  {13.4k*rfac}
* --- C1: first pole with Rp; 80 fF leaves room for ~20 fF of pump drains, dumpbuf input and wire
* (lower pole ~130 MHz at tt with those 20 fF, ~90 MHz with R and C at 1.2 x: >= 12 wc = 84 MHz)
C1   in   vss  {80f*cfac}
* --- second section R3-C3 to vf. R3 >> Rp and C3 << C1 keep the two poles apart so the lower one
* stays above 12 wc; for a given pair of poles this split gives the smallest vf step per pump
* charge (about 3.4 mV per fC). C3 = 40 fF is 20 x the fine V-to-I gate and switch loads.
R3   in   vf   {15k*rfac}
C3   vf   vss  {40f*cfac}
* --- replica divider for vm: 10 x R4 each, so its 2.6 uA adds 0.15 % to the vq drop; equal
* resistors give vmref = vq/2 = the DC level of `in`
R6   vq   vmref {134k*rfac}
R7   vmref vss  {134k*rfac}
* --- calb: a plain inverter (2 fins each: drives four switch gates, ~1 fF)
Nicp calb cal vdd vdd pmos_lvt l=20n nfin=2
Nicn calb cal vss vss nmos_lvt l=20n nfin=2
* --- cal ties: transmission gates of slvt devices (at mid-rail both devices have only 0.35 V of
* gate drive; slvt 2 + 2 fins give 2.3 kohm at tt, 3.3 kohm at ss, lf_fine bench). Small, so their
* charge injection at release (~0.1 fC, partly cancelled; an estimate, not simulated) moves vf by a
* few mV at most. Off, both gates are 0.35 V beyond their sources: the leakage is negligible
* against I1.
Ntvn vf   cal  vm   vss nmos_slvt l=20n nfin=2
Ntvp vf   calb vm   vdd pmos_slvt l=20n nfin=2
Ntin in   cal  vm   vss nmos_slvt l=20n nfin=2
Ntip in   calb vm   vdd pmos_slvt l=20n nfin=2
* --- wire loads on the local nets
Cwq  vq   vss  {0.15f*wire}
Cwcb calb vss  {0.15f*wire}
.ends lf_fine
