* lockdet: phase lock detector (the architecture, section Blocks; design review, fault R9).
* up is sampled at a delayed refb, dn at a delayed fdiv; phase_ok is high when both samples are
* low, retimed to refb. Why two clocks: the PFD clears up and dn together one reset delay (Tr)
* after the later edge, so a sample at refb + D alone finds both low whenever fdiv leads. With dn
* sampled at fdiv + D, a lead of fdiv by tau keeps dn high until fdiv + tau + Tr, so it is seen
* when tau > D - Tr; with up sampled at refb + D, a lag is seen the same way. The lock window is
* therefore D - Tr on both sides. D is built from the same kind of gates as the PFD's reset path
* so that D - Tr (~20-40 ps) tracks the corner.
.subckt lockdet vdd vss refb fdiv up dn phase_ok
* two equal delay lines (D), one for refb and one for fdiv: 22 inverters at l=40n, 1 fin, each
* loaded by the next (~4.6 ps a stage at tt, from a scratch characterisation deck), so
* D ~ 100 ps at tt against the PFD's reset loop of ~70 ps: a window D - Tr of ~30 ps. Both are
* chains of gates, so D and Tr move together over the corners (the window's edges have not been
* searched: the bench shows +-10 ps inside and +-50 ps outside at tt, ss and ff).
Nr1p r1 refb vdd vdd pmos_lvt l=40n nfin=1
Nr1n r1 refb vss vss nmos_lvt l=40n nfin=1
Nr2p r2 r1 vdd vdd pmos_lvt l=40n nfin=1
Nr2n r2 r1 vss vss nmos_lvt l=40n nfin=1
Nr3p r3 r2 vdd vdd pmos_lvt l=40n nfin=1
Nr3n r3 r2 vss vss nmos_lvt l=40n nfin=1
Nr4p r4 r3 vdd vdd pmos_lvt l=40n nfin=1
Nr4n r4 r3 vss vss nmos_lvt l=40n nfin=1
Nr5p r5 r4 vdd vdd pmos_lvt l=40n nfin=1
Nr5n r5 r4 vss vss nmos_lvt l=40n nfin=1
Nr6p r6 r5 vdd vdd pmos_lvt l=40n nfin=1
Nr6n r6 r5 vss vss nmos_lvt l=40n nfin=1
Nr7p r7 r6 vdd vdd pmos_lvt l=40n nfin=1
Nr7n r7 r6 vss vss nmos_lvt l=40n nfin=1
Nr8p r8 r7 vdd vdd pmos_lvt l=40n nfin=1
Nr8n r8 r7 vss vss nmos_lvt l=40n nfin=1
Nr9p r9 r8 vdd vdd pmos_lvt l=40n nfin=1
Nr9n r9 r8 vss vss nmos_lvt l=40n nfin=1
Nr10p r10 r9 vdd vdd pmos_lvt l=40n nfin=1
Nr10n r10 r9 vss vss nmos_lvt l=40n nfin=1
Nr11p r11 r10 vdd vdd pmos_lvt l=40n nfin=1
Nr11n r11 r10 vss vss nmos_lvt l=40n nfin=1
Nr12p r12 r11 vdd vdd pmos_lvt l=40n nfin=1
Nr12n r12 r11 vss vss nmos_lvt l=40n nfin=1
Nr13p r13 r12 vdd vdd pmos_lvt l=40n nfin=1
Nr13n r13 r12 vss vss nmos_lvt l=40n nfin=1
Nr14p r14 r13 vdd vdd pmos_lvt l=40n nfin=1
Nr14n r14 r13 vss vss nmos_lvt l=40n nfin=1
Nr15p r15 r14 vdd vdd pmos_lvt l=40n nfin=1
Nr15n r15 r14 vss vss nmos_lvt l=40n nfin=1
Nr16p r16 r15 vdd vdd pmos_lvt l=40n nfin=1
Nr16n r16 r15 vss vss nmos_lvt l=40n nfin=1
Nr17p r17 r16 vdd vdd pmos_lvt l=40n nfin=1
Nr17n r17 r16 vss vss nmos_lvt l=40n nfin=1
Nr18p r18 r17 vdd vdd pmos_lvt l=40n nfin=1
Nr18n r18 r17 vss vss nmos_lvt l=40n nfin=1
Nr19p r19 r18 vdd vdd pmos_lvt l=40n nfin=1
Nr19n r19 r18 vss vss nmos_lvt l=40n nfin=1
Nr20p r20 r19 vdd vdd pmos_lvt l=40n nfin=1
Nr20n r20 r19 vss vss nmos_lvt l=40n nfin=1
Nr21p r21 r20 vdd vdd pmos_lvt l=40n nfin=1
Nr21n r21 r20 vss vss nmos_lvt l=40n nfin=1
Nr22p rd r21 vdd vdd pmos_lvt l=40n nfin=1
Nr22n rd r21 vss vss nmos_lvt l=40n nfin=1
Nf1p f1 fdiv vdd vdd pmos_lvt l=40n nfin=1
Nf1n f1 fdiv vss vss nmos_lvt l=40n nfin=1
Nf2p f2 f1 vdd vdd pmos_lvt l=40n nfin=1
Nf2n f2 f1 vss vss nmos_lvt l=40n nfin=1
Nf3p f3 f2 vdd vdd pmos_lvt l=40n nfin=1
Nf3n f3 f2 vss vss nmos_lvt l=40n nfin=1
Nf4p f4 f3 vdd vdd pmos_lvt l=40n nfin=1
Nf4n f4 f3 vss vss nmos_lvt l=40n nfin=1
Nf5p f5 f4 vdd vdd pmos_lvt l=40n nfin=1
Nf5n f5 f4 vss vss nmos_lvt l=40n nfin=1
Nf6p f6 f5 vdd vdd pmos_lvt l=40n nfin=1
Nf6n f6 f5 vss vss nmos_lvt l=40n nfin=1
Nf7p f7 f6 vdd vdd pmos_lvt l=40n nfin=1
Nf7n f7 f6 vss vss nmos_lvt l=40n nfin=1
Nf8p f8 f7 vdd vdd pmos_lvt l=40n nfin=1
Nf8n f8 f7 vss vss nmos_lvt l=40n nfin=1
Nf9p f9 f8 vdd vdd pmos_lvt l=40n nfin=1
Nf9n f9 f8 vss vss nmos_lvt l=40n nfin=1
Nf10p f10 f9 vdd vdd pmos_lvt l=40n nfin=1
Nf10n f10 f9 vss vss nmos_lvt l=40n nfin=1
Nf11p f11 f10 vdd vdd pmos_lvt l=40n nfin=1
Nf11n f11 f10 vss vss nmos_lvt l=40n nfin=1
Nf12p f12 f11 vdd vdd pmos_lvt l=40n nfin=1
Nf12n f12 f11 vss vss nmos_lvt l=40n nfin=1
Nf13p f13 f12 vdd vdd pmos_lvt l=40n nfin=1
Nf13n f13 f12 vss vss nmos_lvt l=40n nfin=1
Nf14p f14 f13 vdd vdd pmos_lvt l=40n nfin=1
Nf14n f14 f13 vss vss nmos_lvt l=40n nfin=1
Nf15p f15 f14 vdd vdd pmos_lvt l=40n nfin=1
Nf15n f15 f14 vss vss nmos_lvt l=40n nfin=1
Nf16p f16 f15 vdd vdd pmos_lvt l=40n nfin=1
Nf16n f16 f15 vss vss nmos_lvt l=40n nfin=1
Nf17p f17 f16 vdd vdd pmos_lvt l=40n nfin=1
Nf17n f17 f16 vss vss nmos_lvt l=40n nfin=1
Nf18p f18 f17 vdd vdd pmos_lvt l=40n nfin=1
Nf18n f18 f17 vss vss nmos_lvt l=40n nfin=1
Nf19p f19 f18 vdd vdd pmos_lvt l=40n nfin=1
Nf19n f19 f18 vss vss nmos_lvt l=40n nfin=1
Nf20p f20 f19 vdd vdd pmos_lvt l=40n nfin=1
Nf20n f20 f19 vss vss nmos_lvt l=40n nfin=1
Nf21p f21 f20 vdd vdd pmos_lvt l=40n nfin=1
Nf21n f21 f20 vss vss nmos_lvt l=40n nfin=1
Nf22p fd f21 vdd vdd pmos_lvt l=40n nfin=1
Nf22n fd f21 vss vss nmos_lvt l=40n nfin=1
* samplers: kit flip-flops; QN high = that pump request was low at the sample
xsu vss vdd rd up qun DFFHQNx1_ASAP7_75t_R
xsd vss vdd fd dn qdn DFFHQNx1_ASAP7_75t_R
* both low -> NAND low -> retiming flip-flop's QN high
xok vss vdd qun qdn okn NAND2xp5_ASAP7_75t_R
xrt vss vdd refb okn phase_ok DFFHQNx1_ASAP7_75t_R
* wire load on every local net
Cw1 r1 vss {0.15f*wire}
Cw2 r2 vss {0.15f*wire}
Cw3 r3 vss {0.15f*wire}
Cw4 r4 vss {0.15f*wire}
Cw5 r5 vss {0.15f*wire}
Cw6 r6 vss {0.15f*wire}
Cw7 r7 vss {0.15f*wire}
Cw8 r8 vss {0.15f*wire}
Cw9 r9 vss {0.15f*wire}
Cw10 r10 vss {0.15f*wire}
Cw11 r11 vss {0.15f*wire}
Cw12 r12 vss {0.15f*wire}
Cw13 r13 vss {0.15f*wire}
Cw14 r14 vss {0.15f*wire}
Cw15 r15 vss {0.15f*wire}
Cw16 r16 vss {0.15f*wire}
Cw17 r17 vss {0.15f*wire}
Cw18 r18 vss {0.15f*wire}
Cw19 r19 vss {0.15f*wire}
Cw20 r20 vss {0.15f*wire}
Cw21 r21 vss {0.15f*wire}
Cw22 rd vss {0.15f*wire}
Cw23 f1 vss {0.15f*wire}
Cw24 f2 vss {0.15f*wire}
Cw25 f3 vss {0.15f*wire}
Cw26 f4 vss {0.15f*wire}
Cw27 f5 vss {0.15f*wire}
Cw28 f6 vss {0.15f*wire}
Cw29 f7 vss {0.15f*wire}
Cw30 f8 vss {0.15f*wire}
Cw31 f9 vss {0.15f*wire}
Cw32 f10 vss {0.15f*wire}
Cw33 f11 vss {0.15f*wire}
Cw34 f12 vss {0.15f*wire}
Cw35 f13 vss {0.15f*wire}
Cw36 f14 vss {0.15f*wire}
Cw37 f15 vss {0.15f*wire}
Cw38 f16 vss {0.15f*wire}
Cw39 f17 vss {0.15f*wire}
Cw40 f18 vss {0.15f*wire}
Cw41 f19 vss {0.15f*wire}
Cw42 f20 vss {0.15f*wire}
Cw43 f21 vss {0.15f*wire}
Cw44 fd vss {0.15f*wire}
Cw45 qun vss {0.15f*wire}
Cw46 qdn vss {0.15f*wire}
Cw47 okn vss {0.15f*wire}
.ends lockdet
