* Band bias (design review, fault R6)
* IU = Vgs1/R1 + (vdd - Vgs6)/R2 with R2 = 2 R1. N1 and N6 match in device and density,
* so IU R1 = (vdd + Vd)/2 and the corners partly cancel (ss: vdd low, Vd high).
* Spread over the six points is +-5.1 % (bias_pts), against x0.65 to x1.4 for a resistor
* into a diode. The cost is a supply term of 1.4 /V at DC, which the output filters remove
* at 100 MHz.
* The R2 branch always conducts and its copy N7 feeds the loop, so the loop has no
* zero-current state and needs no start-up path (bias_pts ramps vdd from 0).
.subckt bias vdd vss nb pb
* (vdd - Vgs6)/R2 branch
R2   vdd a    {98k*rfac}
* slvt, 4 fins, l=100n, ~4.4 uA: weak inversion, Vgs ~0.27 V
N6   a    a    vss vss nmos_slvt l=100n nfin=4
* l=100n: at l=40n DIBL ran this copy 7 % high (ff 125 C)
N7   pe   a    vss vss nmos_slvt l=100n nfin=4
* Vgs1/R1 branch
* R1 = 49k, R2 = 98k: IU = 10 uA at tt
R1   g    vss  {49k*rfac}
* 5/12 of the sum, ~4.2 uA: N6's density
N1   d    g    vss vss nmos_slvt l=100n nfin=4
* low Vgs keeps d ~0.45 V below vdd - Vsd(Np1)
N2   pe   d    g   vss nmos_slvt l=40n nfin=4
* dominant pole of the loop
Cd   d    vss  {50f*cfac}
* summing diode and copies
* slvt, l=100n, ~0.8 uA a fin: low Vsg keeps pe high for N2 and N7
Npe  pe   pe   vdd vdd pmos_slvt l=100n nfin=12
* 5/12 of the sum into N1
Np1  d    pe   vdd vdd pmos_slvt l=100n nfin=5
* 5:1 copy into the nb diode
Np3  nbi  pe   vdd vdd pmos_slvt l=100n nfin=60
* outputs at the reference density (2 fins, l=40n, lvt, at IU)
* 10 fins at 5 IU: charges Cfn in ~80 ns at power-up
Nnb  nbi  nbi  vss vss nmos_lvt l=40n nfin=10
Npbs pbi  nbi  vss vss nmos_lvt l=40n nfin=2
Nppb pbi  pbi  vdd vdd pmos_lvt l=40n nfin=2
* gate-line filters
* Each filter capacitor goes to the rail its gate is referenced to, so a vdd tone does not
* reach the mirrors.
* 100 kHz, far below the loop's 7 MHz: bias and resistor noise (5 nV/rtHz at 1 MHz) stay out
* of the oscillator's band
Rfn  nbi  nb   {160k*rfac}
Cfn  nb   vss  {10p*cfac}
Rfp  pbi  pb   {50k*rfac}
Cfp  pb   vdd  {2p*cfac}
* nb start-up bypass
* Through Rfn alone nb takes several us to settle, and every mirror waits on it (pump_start).
* The switch ties nb to nbi until su has charged, then opens for good. The timer must outlast
* the core's settling at every corner: with 400 kohm the switch opened while nbi still rose at
* 125 C, leaving nb 5 mV low. Decks that preset the bias from its operating point must preset
* su at vdd too, or the filter is bypassed for their first 0.6 us.
Rsu  vdd  su   {600k*rfac}
Csu  su   vss  {1p*cfac}
Nsip sun  su   vdd vdd pmos_lvt l=20n nfin=1
Nsin sun  su   vss vss nmos_lvt l=20n nfin=1
* re-arm: a dip drains Csu into vdd (to 0.03-0.16 V in 200 ns); through Rsu alone su held
* 0.5 V
Nsud vdd  vdd  su   vdd pmos_slvt l=20n nfin=2
* ~2 kohm on: 8 ns into Cfn
Nsw  nbi  sun  nb  vss nmos_slvt l=20n nfin=12
* wire loads
Cwa   a    vss {0.15f*wire}
Cwg   g    vss {0.15f*wire}
Cwd   d    vss {0.15f*wire}
Cwpe  pe   vss {0.15f*wire}
Cwnbi nbi  vss {0.15f*wire}
Cwpbi pbi  vss {0.15f*wire}
Cwsu  su   vss {0.15f*wire}
Cwsn  sun  vss {0.15f*wire}
.ends
