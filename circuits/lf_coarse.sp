* lf_coarse: the coarse path's filter, one on-chip capacitor (an integrator), and the cal tie.
* Coarse zero wz = Kc I2 / (Kf I1 Rp Cc) (the architecture, section Loop equations). With
* Kc = 10 Kf, I2 = 30 uA, I1 Rp = 2 V: wz = 1.5e-4 / Cc. wc = 2 pi x 7 MHz = 4.4e7 /s and
* wz <= wc/15 need Cc >= 51 pF; at ff (C at 0.8 x) Cc >= 64 pF.
* Ports: vc vss cal vm
.subckt lf_coarse vc vss cal vm
* Cc = 70 pF: wz = wc/20.5 at tt, wc/16.4 at ff (0.8 x), wc/24.6 at ss (1.2 x), with Kc/Kf = 10.
* Larger would slow the coarse settling (1/wz = 0.47 us at tt) against the 1.5 us acquire budget.
Cc   vc   vss  {70p*cfac}
* cal tie: one NMOS (no vdd here; cal = vdd). slvt, 8 fins: 1.1 kohm at tt, 1.75 kohm at ss at
* mid-rail, so Cc settles to vm with tau = 77 ns (tt) to 150 ns (ss, C at 1.2 x) inside the 1 us
* of bias settling. Off (cal = 0) its gate sits >= 0.2 V below both terminals.
Ntc  vc   cal  vm   vss nmos_slvt l=20n nfin=8
.ends lf_coarse
