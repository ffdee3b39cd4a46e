* PFD pulse widths for one seed
.include header.spice
.include cells_mm.spice
* abstol 10 pA, as in the PFD block bench: the kit cells' 1e-5 ohm resistors
.option abstol=1e-11 klu
* supply ramp from 0; en at 80 ps; ref and fb together at 150 ps
* An edge 100 ps later moved up - dn by 0.02 ps (ss 125 C).
Vdd vdd 0 PWL(0 0 50p {vdd})
Vss vss 0 0
Vref sref 0 PWL(0 0 140p 0 160p {vdd})
Vfb  sfb  0 PWL(0 0 140p 0 160p {vdd})
Ven  sen  0 PWL(0 0 70p 0 90p {vdd})
xbr vss vdd sref ref BUFx2_ASAP7_75t_R
xbf vss vdd sfb fb BUFx2_ASAP7_75t_R
xbe vss vdd sen en BUFx2_ASAP7_75t_R
* the seed's PFD, with its own copy of each flip-flop
xdut vdd vss en ref fb up upb dn dnb pfd_m0
* loads as in the PFD block bench
* The lock detector loads up and dn unequally, so it stays.
xbi vdd vss nb pb bias
xpf vdd vss up upb dn dnb nb outf dumpf cp_fine_m0
xpc vdd vss up upb dn dnb nb outc dumpc cp_coarse_m0
Cof outf  vss {20p*cfac}
Cdf dumpf vss {20p*cfac}
Coc outc  vss {20p*cfac}
Cdc dumpc vss {20p*cfac}
xld vdd vss ref fb up dn phase_ok lockdet
* bias at its tt operating point
.ic v(nb)=0.369 v(xbi.nbi)=0.369 v(pb)=0.293 v(xbi.pbi)=0.293 v(xbi.su)=0.7
.ic v(outf)=0.35 v(dumpf)=0.35 v(outc)=0.35 v(dumpc)=0.35
.control
set noaskquit
* both pulses end by 0.37 ns at ss 125 C
tran 1p 400p 0 1p uic
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
