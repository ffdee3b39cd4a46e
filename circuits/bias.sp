* Band bias
.subckt bias vdd vss nb pb
* Vgs1/R1 loop and PTAT sink
* 8 IU = Vgs1/R1 + Ib carries no vdd term. Vgs1 falls 0.27 mV/K, and Ib = dVgs/Rh of N1b at a
* tenth of N1's density rises with T, so IU moves under 4 % over -40 to 125 C.
* What vdd still reaches is DIBL in the PMOS copies, whose Vsd follow vdd while the diode's
* does not (0.6 /V at 0.19 V, 0.23 /V at 0.33 V, alike at l=100n and 1 um). Npx returns 7 IU
* of the same error into R1, which takes it out of N2.
* 60 uA of the 80 at tt
R1   g    vss  {4.17k*rfac}
* ~0.1 uA a fin, drain on g: no vdd in its Vds
N1b  g    g    h   vss nmos_slvt l=100n nfin=200
* ~80 mV at 20 uA
Rh   h    vss  {4k*rfac}
* 5/12 IU
N1   d    g    vss vss nmos_slvt l=100n nfin=4
* deep weak inversion: d ~0.4 V gives Np1 0.3 V of Vsd
N2   pe   d    g   vss nmos_slvt l=40n nfin=96
* dominant pole of the loop
Cd   d    vss  {50f*cfac}

* summing diode and copies
* slvt, l=100n, ~0.8 uA a fin: low Vsg keeps pe high for N2
Npe  pe   pe   vdd vdd pmos_slvt l=100n nfin=12
* 5/12 IU into N1
Np1  d    pe   vdd vdd pmos_slvt l=100n nfin=5
* 7 IU back into R1
Npx  gx   pe   vdd vdd pmos_slvt l=100n nfin=84
* 0.1 V: Npx at Np3's Vsd, so their DIBL matches
Rx   gx   g    {1.5k*rfac}
* 5:1 copy into the nb diode
Np3  nbi  pe   vdd vdd pmos_slvt l=100n nfin=60

* outputs at the reference density (2 fins, l=40n, lvt, at IU)
* 10 fins at 5 IU: charges Cfn in ~80 ns at power-up
Nnb  nbi  nbi  vss vss nmos_lvt l=40n nfin=10
Npbs pbi  nbi  vss vss nmos_lvt l=40n nfin=2
Nppb pbi  pbi  vdd vdd pmos_lvt l=40n nfin=2
* start-up
* The loop also rests at zero current. Nst pulls pe down until nbi rises and Nsd drops st.
* 2 Mohm: 0.35 uA while running, st ~3 mV
Rst  vdd  st   {2meg*rfac}
Nsd  st   nbi  vss vss nmos_lvt l=40n nfin=2
* rvt: pA of leakage into pe with st low
Nst  pe   st   vss vss nmos_rvt l=40n nfin=1
* At zero current pe has no DC path, and the operating point failed without one (model bench,
* lf at ff -40 C, dcw at ss 75 C). 0.4 nA.
Rpe  pe   vss  {1g*rfac}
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
* ~2 kohm on: 8 ns into Cfn
Nsw  nbi  sun  nb  vss nmos_slvt l=20n nfin=12
* wire loads
Cwg   g    vss {0.15f*wire}
Cwh   h    vss {0.15f*wire}
Cwd   d    vss {0.15f*wire}
Cwpe  pe   vss {0.15f*wire}
Cwgx  gx   vss {0.15f*wire}
Cwnbi nbi  vss {0.15f*wire}
Cwpbi pbi  vss {0.15f*wire}
Cwsu  su   vss {0.15f*wire}
Cwst  st   vss {0.15f*wire}
Cwsn  sun  vss {0.15f*wire}
.ends
