* Phase lock detector (design review, fault R9)
.subckt lockdet vdd vss refb fdiv up dn phase_ok

* refb line
* Built like the PFD's path from refb to the fall of up, so D tracks it over process and
* temperature.
* rvt kit buffers as the flip-flop, ~16 ps each (tt)
xrb1 vss vdd refb rb1 BUFx2_ASAP7_75t_R
xrb2 vss vdd rb1 rb2 BUFx2_ASAP7_75t_R
xrb3 vss vdd rb2 rb3 BUFx2_ASAP7_75t_R
* 14 PFD delay stages, ~8 ps each (tt)
* D 160 ps against 146 ps in the PFD (tt); the samplers add ~10 ps
Nr1p r1 rb3 vdd vdd pmos_slvt l=20n nfin=1
Nr1n r1 rb3 vss vss nmos_slvt l=20n nfin=1
* gate loads, as in the PFD
Nr1kn vss r1 vss vss nmos_slvt l=20n nfin=3
Nr1kp vdd r1 vdd vdd pmos_slvt l=20n nfin=3
Nr2p r2 r1 vdd vdd pmos_slvt l=20n nfin=1
Nr2n r2 r1 vss vss nmos_slvt l=20n nfin=1
Nr2kn vss r2 vss vss nmos_slvt l=20n nfin=3
Nr2kp vdd r2 vdd vdd pmos_slvt l=20n nfin=3
Nr3p r3 r2 vdd vdd pmos_slvt l=20n nfin=1
Nr3n r3 r2 vss vss nmos_slvt l=20n nfin=1
Nr3kn vss r3 vss vss nmos_slvt l=20n nfin=3
Nr3kp vdd r3 vdd vdd pmos_slvt l=20n nfin=3
Nr4p r4 r3 vdd vdd pmos_slvt l=20n nfin=1
Nr4n r4 r3 vss vss nmos_slvt l=20n nfin=1
Nr4kn vss r4 vss vss nmos_slvt l=20n nfin=3
Nr4kp vdd r4 vdd vdd pmos_slvt l=20n nfin=3
Nr5p r5 r4 vdd vdd pmos_slvt l=20n nfin=1
Nr5n r5 r4 vss vss nmos_slvt l=20n nfin=1
Nr5kn vss r5 vss vss nmos_slvt l=20n nfin=3
Nr5kp vdd r5 vdd vdd pmos_slvt l=20n nfin=3
Nr6p r6 r5 vdd vdd pmos_slvt l=20n nfin=1
Nr6n r6 r5 vss vss nmos_slvt l=20n nfin=1
Nr6kn vss r6 vss vss nmos_slvt l=20n nfin=3
Nr6kp vdd r6 vdd vdd pmos_slvt l=20n nfin=3
Nr7p r7 r6 vdd vdd pmos_slvt l=20n nfin=1
Nr7n r7 r6 vss vss nmos_slvt l=20n nfin=1
Nr7kn vss r7 vss vss nmos_slvt l=20n nfin=3
Nr7kp vdd r7 vdd vdd pmos_slvt l=20n nfin=3
Nr8p r8 r7 vdd vdd pmos_slvt l=20n nfin=1
Nr8n r8 r7 vss vss nmos_slvt l=20n nfin=1
Nr8kn vss r8 vss vss nmos_slvt l=20n nfin=3
Nr8kp vdd r8 vdd vdd pmos_slvt l=20n nfin=3
Nr9p r9 r8 vdd vdd pmos_slvt l=20n nfin=1
Nr9n r9 r8 vss vss nmos_slvt l=20n nfin=1
Nr9kn vss r9 vss vss nmos_slvt l=20n nfin=3
Nr9kp vdd r9 vdd vdd pmos_slvt l=20n nfin=3
Nr10p r10 r9 vdd vdd pmos_slvt l=20n nfin=1
Nr10n r10 r9 vss vss nmos_slvt l=20n nfin=1
Nr10kn vss r10 vss vss nmos_slvt l=20n nfin=3
Nr10kp vdd r10 vdd vdd pmos_slvt l=20n nfin=3
Nr11p r11 r10 vdd vdd pmos_slvt l=20n nfin=1
Nr11n r11 r10 vss vss nmos_slvt l=20n nfin=1
Nr11kn vss r11 vss vss nmos_slvt l=20n nfin=3
Nr11kp vdd r11 vdd vdd pmos_slvt l=20n nfin=3
Nr12p r12 r11 vdd vdd pmos_slvt l=20n nfin=1
Nr12n r12 r11 vss vss nmos_slvt l=20n nfin=1
Nr12kn vss r12 vss vss nmos_slvt l=20n nfin=3
Nr12kp vdd r12 vdd vdd pmos_slvt l=20n nfin=3
Nr13p r13 r12 vdd vdd pmos_slvt l=20n nfin=1
Nr13n r13 r12 vss vss nmos_slvt l=20n nfin=1
Nr13kn vss r13 vss vss nmos_slvt l=20n nfin=3
Nr13kp vdd r13 vdd vdd pmos_slvt l=20n nfin=3
Nr14p rd r13 vdd vdd pmos_slvt l=20n nfin=1
Nr14n rd r13 vss vss nmos_slvt l=20n nfin=1
Nr14kn vss rd vss vss nmos_slvt l=20n nfin=3
Nr14kp vdd rd vdd vdd pmos_slvt l=20n nfin=3

* fdiv line, the same
* dn is sampled on delayed fdiv, because when fdiv leads dn ends a fixed time after refb and
* a sample on delayed refb never sees it.
xfb1 vss vdd fdiv fb1 BUFx2_ASAP7_75t_R
xfb2 vss vdd fb1 fb2 BUFx2_ASAP7_75t_R
xfb3 vss vdd fb2 fb3 BUFx2_ASAP7_75t_R
Nf1p f1 fb3 vdd vdd pmos_slvt l=20n nfin=1
Nf1n f1 fb3 vss vss nmos_slvt l=20n nfin=1
Nf1kn vss f1 vss vss nmos_slvt l=20n nfin=3
Nf1kp vdd f1 vdd vdd pmos_slvt l=20n nfin=3
Nf2p f2 f1 vdd vdd pmos_slvt l=20n nfin=1
Nf2n f2 f1 vss vss nmos_slvt l=20n nfin=1
Nf2kn vss f2 vss vss nmos_slvt l=20n nfin=3
Nf2kp vdd f2 vdd vdd pmos_slvt l=20n nfin=3
Nf3p f3 f2 vdd vdd pmos_slvt l=20n nfin=1
Nf3n f3 f2 vss vss nmos_slvt l=20n nfin=1
Nf3kn vss f3 vss vss nmos_slvt l=20n nfin=3
Nf3kp vdd f3 vdd vdd pmos_slvt l=20n nfin=3
Nf4p f4 f3 vdd vdd pmos_slvt l=20n nfin=1
Nf4n f4 f3 vss vss nmos_slvt l=20n nfin=1
Nf4kn vss f4 vss vss nmos_slvt l=20n nfin=3
Nf4kp vdd f4 vdd vdd pmos_slvt l=20n nfin=3
Nf5p f5 f4 vdd vdd pmos_slvt l=20n nfin=1
Nf5n f5 f4 vss vss nmos_slvt l=20n nfin=1
Nf5kn vss f5 vss vss nmos_slvt l=20n nfin=3
Nf5kp vdd f5 vdd vdd pmos_slvt l=20n nfin=3
Nf6p f6 f5 vdd vdd pmos_slvt l=20n nfin=1
Nf6n f6 f5 vss vss nmos_slvt l=20n nfin=1
Nf6kn vss f6 vss vss nmos_slvt l=20n nfin=3
Nf6kp vdd f6 vdd vdd pmos_slvt l=20n nfin=3
Nf7p f7 f6 vdd vdd pmos_slvt l=20n nfin=1
Nf7n f7 f6 vss vss nmos_slvt l=20n nfin=1
Nf7kn vss f7 vss vss nmos_slvt l=20n nfin=3
Nf7kp vdd f7 vdd vdd pmos_slvt l=20n nfin=3
Nf8p f8 f7 vdd vdd pmos_slvt l=20n nfin=1
Nf8n f8 f7 vss vss nmos_slvt l=20n nfin=1
Nf8kn vss f8 vss vss nmos_slvt l=20n nfin=3
Nf8kp vdd f8 vdd vdd pmos_slvt l=20n nfin=3
Nf9p f9 f8 vdd vdd pmos_slvt l=20n nfin=1
Nf9n f9 f8 vss vss nmos_slvt l=20n nfin=1
Nf9kn vss f9 vss vss nmos_slvt l=20n nfin=3
Nf9kp vdd f9 vdd vdd pmos_slvt l=20n nfin=3
Nf10p f10 f9 vdd vdd pmos_slvt l=20n nfin=1
Nf10n f10 f9 vss vss nmos_slvt l=20n nfin=1
Nf10kn vss f10 vss vss nmos_slvt l=20n nfin=3
Nf10kp vdd f10 vdd vdd pmos_slvt l=20n nfin=3
Nf11p f11 f10 vdd vdd pmos_slvt l=20n nfin=1
Nf11n f11 f10 vss vss nmos_slvt l=20n nfin=1
Nf11kn vss f11 vss vss nmos_slvt l=20n nfin=3
Nf11kp vdd f11 vdd vdd pmos_slvt l=20n nfin=3
Nf12p f12 f11 vdd vdd pmos_slvt l=20n nfin=1
Nf12n f12 f11 vss vss nmos_slvt l=20n nfin=1
Nf12kn vss f12 vss vss nmos_slvt l=20n nfin=3
Nf12kp vdd f12 vdd vdd pmos_slvt l=20n nfin=3
Nf13p f13 f12 vdd vdd pmos_slvt l=20n nfin=1
Nf13n f13 f12 vss vss nmos_slvt l=20n nfin=1
Nf13kn vss f13 vss vss nmos_slvt l=20n nfin=3
Nf13kp vdd f13 vdd vdd pmos_slvt l=20n nfin=3
Nf14p fd f13 vdd vdd pmos_slvt l=20n nfin=1
Nf14n fd f13 vss vss nmos_slvt l=20n nfin=1
Nf14kn vss fd vss vss nmos_slvt l=20n nfin=3
Nf14kp vdd fd vdd vdd pmos_slvt l=20n nfin=3

* samplers: QN high = that request was low
xsu vss vdd rd up qun DFFHQNx1_ASAP7_75t_R
xsd vss vdd fd dn qdn DFFHQNx1_ASAP7_75t_R

* both low: retimed to refb
xok vss vdd qun qdn okn NAND2xp5_ASAP7_75t_R
xrt vss vdd refb okn phase_ok DFFHQNx1_ASAP7_75t_R

* wire loads
Cw1 rb1 vss {0.15f*wire}
Cw2 rb2 vss {0.15f*wire}
Cw3 rb3 vss {0.15f*wire}
Cw4 r1 vss {0.15f*wire}
Cw5 r2 vss {0.15f*wire}
Cw6 r3 vss {0.15f*wire}
Cw7 r4 vss {0.15f*wire}
Cw8 r5 vss {0.15f*wire}
Cw9 r6 vss {0.15f*wire}
Cw10 r7 vss {0.15f*wire}
Cw11 r8 vss {0.15f*wire}
Cw12 r9 vss {0.15f*wire}
Cw13 r10 vss {0.15f*wire}
Cw14 r11 vss {0.15f*wire}
Cw15 r12 vss {0.15f*wire}
Cw16 r13 vss {0.15f*wire}
Cw17 rd vss {0.15f*wire}
Cw18 fb1 vss {0.15f*wire}
Cw19 fb2 vss {0.15f*wire}
Cw20 fb3 vss {0.15f*wire}
Cw21 f1 vss {0.15f*wire}
Cw22 f2 vss {0.15f*wire}
Cw23 f3 vss {0.15f*wire}
Cw24 f4 vss {0.15f*wire}
Cw25 f5 vss {0.15f*wire}
Cw26 f6 vss {0.15f*wire}
Cw27 f7 vss {0.15f*wire}
Cw28 f8 vss {0.15f*wire}
Cw29 f9 vss {0.15f*wire}
Cw30 f10 vss {0.15f*wire}
Cw31 f11 vss {0.15f*wire}
Cw32 f12 vss {0.15f*wire}
Cw33 f13 vss {0.15f*wire}
Cw34 fd vss {0.15f*wire}
Cw35 qun vss {0.15f*wire}
Cw36 qdn vss {0.15f*wire}
Cw37 okn vss {0.15f*wire}
.ends lockdet
