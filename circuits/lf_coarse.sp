* Coarse loop filter
* wz = Kc I2 / (Kf I1 Rp Cc) (the architecture, section Loop equations). With Kc = 10 Kf,
* I2 = 30 uA and I1 Rp = 2 V, wz = 1.5e-4 / Cc. wz <= wc/15 with wc = 2 pi x 7 MHz needs
* Cc >= 51 pF, and >= 64 pF at ff (C at 0.8 x).
.subckt lf_coarse vc vss cal vm
* wz = wc/20.5 (tt), wc/16.4 (ff), wc/24.6 (ss)
* Larger would slow the coarse settling (1/wz = 0.47 us at tt) against the 1.5 us acquire budget.
Cc   vc   vss  {70p*cfac}
* cal tie, NMOS only because no vdd reaches this block (cal high = vdd)
* 1.1 to 1.75 kohm at mid-rail (tt, ss): tau 77 to 150 ns, inside the 1 us of bias settling
* off, the gate sits >= 0.2 V below both terminals
Ntc  vc   cal  vm   vss nmos_slvt l=20n nfin=8
.ends lf_coarse
