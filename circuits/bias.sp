* bias: band unit current IU ~ 10 uA for the oscillator source and the pumps (the architecture,
* section Blocks; design review, fault R6).
* IU is the sum of two currents, each through its own resistor (R2 = 2 x R1):
*   a diode voltage over R1:           Vgs1 / R1          (a Vgs-referenced loop, N1 and N2)
*   vdd less a diode voltage over R2:  (vdd - Vgs6) / R2  (R2 into the diode N6)
* N1 and N6 are the same device at nearly the same current density, so Vgs1 ~ Vgs6 = Vd and
*   IU * R1 = Vd + (vdd - Vd) / 2 = (vdd + Vd) / 2
* A plain resistor into a diode (IU * R = vdd - Vd) moves x0.65 to x1.4 over the six points; here
* the corners partly cancel (ss: vdd low, Vd high; ff: the reverse) and the rest is halved:
* +-5.1 % over the six points (bias_pts). The price is a supply term: 1.4 /V at DC, removed at
* 100 MHz by the output filters.
* The R2 branch always conducts, and its copy N7 pulls on the summing diode pe, which feeds the
* loop: the loop has no zero-current state, so no separate start-up path is needed (bias_pts
* ramps vdd from 0 and reads the settling time).
* Outputs: nb, gate of a diode-connected nmos_lvt at the reference density (2 fins, l=40n at IU),
* and pb, gate of a diode-connected pmos_lvt (2 fins, l=40n) carrying IU, each through an RC
* low-pass so that a vdd tone does not reach the mirrors; nb's capacitor goes to vss and pb's to
* vdd, the rail each gate is referenced to. nb's corner sits near 100 kHz, far below the loop's 7 MHz, so the noise of the
* bias core and of the filter resistor itself stays out of the oscillator's band; the filter is
* bypassed after power-up until a timer runs out.
.subckt bias vdd vss nb pb
* --- (vdd - Vgs6) / R2 branch
R2   vdd a    {98k*rfac}
* N6: slvt, 4 fins, l=100n, ~4.4 uA: weak inversion, Vgs ~0.27 V; same device and density as N1
N6   a    a    vss vss nmos_slvt l=100n nfin=4
* N7: copy of N6 into the summing diode; l=100n keeps DIBL small (its Vds is ~0.2 V higher;
* at l=40n the copy ran 7 % high at ff 125 C)
N7   pe   a    vss vss nmos_slvt l=100n nfin=4
* --- Vgs1 / R1 branch: N1 sets its Vgs across R1; N2 follows, carries Vgs1/R1 into pe
* R1 = 49 kohm, R2 = 98 kohm: IU = 10 uA at tt
R1   g    vss  {49k*rfac}
* N1: slvt 4 fins l=100n as N6; it gets 5/12 of the sum from Np1, ~4.2 uA, the density of N6
N1   d    g    vss vss nmos_slvt l=100n nfin=4
* N2: slvt follower, 4 fins: low Vgs keeps d = Vgs1 + Vgs2 ~0.45 V below vdd - Vsd(Np1)
N2   pe   d    g   vss nmos_slvt l=40n nfin=4
* d is the loop's high-impedance node: 50 fF puts its pole well below the others
Cd   d    vss  {50f*cfac}
* --- summing diode and copies: pmos_slvt, l=100n (DIBL), 12 fins, ~0.8 uA a fin: the low Vsg
* keeps pe high, so N2 and N7 keep their Vds
Npe  pe   pe   vdd vdd pmos_slvt l=100n nfin=12
* Np1: 5/12 of the sum into N1
Np1  d    pe   vdd vdd pmos_slvt l=100n nfin=5
* Np3: 5:1 copy of the sum into the nb diode
Np3  nbi  pe   vdd vdd pmos_slvt l=100n nfin=60
* --- outputs at the team's reference density (2 fins, l=40n, lvt, at IU)
* nb diode: 10 fins at 5 IU, so nbi can charge Cfn in about 80 ns at power-up
Nnb  nbi  nbi  vss vss nmos_lvt l=40n nfin=10
Npbs pbi  nbi  vss vss nmos_lvt l=40n nfin=2
Nppb pbi  pbi  vdd vdd pmos_lvt l=40n nfin=2
* --- gate-line filters
* nb: 160 kohm, 10 pF, 100 kHz; the resistor's own noise at 1 MHz is 5 nV/rtHz
Rfn  nbi  nb   {160k*rfac}
Cfn  nb   vss  {10p*cfac}
* pb: 50 kohm, 2 pF
Rfp  pbi  pb   {50k*rfac}
Cfp  pb   vdd  {2p*cfac}
* --- nb start-up bypass. Through Rfn alone nb would take several us to settle after power-up,
* and every mirror (pump currents, bands) waits on it (pump_start bench). The switch ties nb to
* nbi until the timer node su has charged, then opens for good. The timer must outlast the core's
* own settling at every corner: with 400 kohm the switch opened while nbi still rose at 125 C and
* nb was left 5 mV low, to creep up through Rfn. Decks that preset the bias from its operating
* point must preset su at vdd too, or the filter is bypassed for their first 0.6 us.
* timer: 600 kohm, 1 pF
Rsu  vdd  su   {600k*rfac}
Csu  su   vss  {1p*cfac}
Nsip sun  su   vdd vdd pmos_lvt l=20n nfin=1
Nsin sun  su   vss vss nmos_lvt l=20n nfin=1
* switch: slvt, 12 fins, ~2 kohm on: 8 ns into Cfn; off, its gate sits at vss
Nsw  nbi  sun  nb  vss nmos_slvt l=20n nfin=12
* wire loads of local nets
Cwa   a    vss {0.15f*wire}
Cwg   g    vss {0.15f*wire}
Cwd   d    vss {0.15f*wire}
Cwpe  pe   vss {0.15f*wire}
Cwnbi nbi  vss {0.15f*wire}
Cwpbi pbi  vss {0.15f*wire}
Cwsu  su   vss {0.15f*wire}
Cwsn  sun  vss {0.15f*wire}
.ends
