* Ring escape from the latched states
.include header.spice
.include cells.spice
* The eight inverters form one even loop (p0 -> n1 -> p2 -> n3 -> n0 -> p1 -> n2 -> p3 -> p0)
* with static states A (p0=n0=p2=n2 high, p1=n1=p3=n3 low) and its complement B. Copy a
* starts in A and copy b in B, set by .ic alone, each fed and loaded as in the ring f(I)
* bench, at its lowest and highest currents. osc_<state><current> is 1 when the copy
* oscillates at the end, and tstart_ns_<state><current> is the time to half the final swing.
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
* copy a
ia pda 0 4u
Npda pda pda vdd vdd pmos_lvt l=40n nfin=4
Npma vsa pda vdd vdd pmos_lvt l=40n nfin=80
vsa vsa vra 0
xra vra 0 ap0 ap1 ap2 ap3 an0 an1 an2 an3 vco_ring
xta0 vddt 0 ap0 an0 aclk0 tapbuf
xta1 vddt 0 ap1 an1 aclk45 tapbuf
xta2 vddt 0 ap2 an2 aclk90 tapbuf
xta3 vddt 0 ap3 an3 aclk135 tapbuf
xta4 vddt 0 an0 ap0 aclk180 tapbuf
xta5 vddt 0 an1 ap1 aclk225 tapbuf
xta6 vddt 0 an2 ap2 aclk270 tapbuf
xta7 vddt 0 an3 ap3 aclk315 tapbuf
cla0 aclk0 0 {20f*cfac}
cla2 aclk90 0 {20f*cfac}
cla4 aclk180 0 {20f*cfac}
cla6 aclk270 0 {20f*cfac}
cla1 aclk45 0 {1f*cfac}
xda1 0 vddt aclk45 aq1 aq1 DFFHQNx1_ASAP7_75t_R
cla3 aclk135 0 {1f*cfac}
xda3 0 vddt aclk135 aq3 aq3 DFFHQNx1_ASAP7_75t_R
cla5 aclk225 0 {1f*cfac}
xda5 0 vddt aclk225 aq5 aq5 DFFHQNx1_ASAP7_75t_R
cla7 aclk315 0 {1f*cfac}
xda7 0 vddt aclk315 aq7 aq7 DFFHQNx1_ASAP7_75t_R
* copy b
ib pdb 0 4u
Npdb pdb pdb vdd vdd pmos_lvt l=40n nfin=4
Npmb vsb pdb vdd vdd pmos_lvt l=40n nfin=80
vsb vsb vrb 0
xrb vrb 0 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 vco_ring
xtb0 vddt 0 bp0 bn0 bclk0 tapbuf
xtb1 vddt 0 bp1 bn1 bclk45 tapbuf
xtb2 vddt 0 bp2 bn2 bclk90 tapbuf
xtb3 vddt 0 bp3 bn3 bclk135 tapbuf
xtb4 vddt 0 bn0 bp0 bclk180 tapbuf
xtb5 vddt 0 bn1 bp1 bclk225 tapbuf
xtb6 vddt 0 bn2 bp2 bclk270 tapbuf
xtb7 vddt 0 bn3 bp3 bclk315 tapbuf
clb0 bclk0 0 {20f*cfac}
clb2 bclk90 0 {20f*cfac}
clb4 bclk180 0 {20f*cfac}
clb6 bclk270 0 {20f*cfac}
clb1 bclk45 0 {1f*cfac}
xdb1 0 vddt bclk45 bq1 bq1 DFFHQNx1_ASAP7_75t_R
clb3 bclk135 0 {1f*cfac}
xdb3 0 vddt bclk135 bq3 bq3 DFFHQNx1_ASAP7_75t_R
clb5 bclk225 0 {1f*cfac}
xdb5 0 vddt bclk225 bq5 bq5 DFFHQNx1_ASAP7_75t_R
clb7 bclk315 0 {1f*cfac}
xdb7 0 vddt bclk315 bq7 bq7 DFFHQNx1_ASAP7_75t_R
* 0.4 V is near vr at these currents
.ic v(ap0)=0.4 v(an0)=0.4 v(ap2)=0.4 v(an2)=0.4 v(ap1)=0 v(an1)=0 v(ap3)=0 v(an3)=0 v(vra)=0.4
.ic v(bp0)=0 v(bn0)=0 v(bp2)=0 v(bn2)=0 v(bp1)=0.4 v(bn1)=0.4 v(bp3)=0.4 v(bn3)=0.4 v(vrb)=0.4
* no operating point; nodes not named start at 0
.option klu
.control
save v(ap0) v(an0) v(vra) v(bp0) v(bn0) v(vrb)
set wr_singlescale

* 4 uA, 6 ns
* At 80 uA the ring runs at 0.77 (ff -40 C) to 1.05 GHz (125 C) and starts within 1.2 ns (ss
* 125 C), so the last 4 ns hold three rising crossings at full swing, the fewest the reduction
* takes. 4 ps is over 230 steps a cycle; at 5 ps the step collapsed at the mirror's gate (pda,
* ff -40 C).
alter ia dc=4u
alter ib dc=4u
tran 4p 6n 0 4p uic
wrdata st_a4u v(ap0) v(an0) v(vra)
wrdata st_b4u v(bp0) v(bn0) v(vrb)
echo ibench_a = 4u
shell ../../../bin/ring_start st_a4u a4u 4
shell ../../../bin/ring_start st_b4u b4u 4
destroy all

* 25 uA, 2 ns
* At 500 uA the ring runs at 3.5 to 3.7 GHz and starts within 0.26 ns, so the last 1 ns holds
* three rising crossings. 3 ps is over 90 steps a cycle.
alter ia dc=25u
alter ib dc=25u
tran 3p 2n 0 3p uic
wrdata st_a25u v(ap0) v(an0) v(vra)
wrdata st_b25u v(bp0) v(bn0) v(vrb)
echo ibench_a = 25u
shell ../../../bin/ring_start st_a25u a25u 1
shell ../../../bin/ring_start st_b25u b25u 1
.endc
.end
