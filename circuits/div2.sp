* TSPC divide-by-two (the architecture, section Blocks)
* Yuan-Svensson positive-edge flip-flop with q fed back to D, with active-low reset. Four in
* series divide the 45-degree tap by 16.
* The dynamic nodes would leak at 125 C over the slowest stage's half period (2.2 ns at
* 225 MHz out), so each has a weak rvt keeper at l=60n that every switching device overrides.
* Reset holds n1 and q high, so fdiv first rises 16 input edges after the release, or one edge
* either way when the release falls within about 10 ps of an edge (design review, L4;
* div2_release). In reset n2 still follows in, the state right after a rising edge, so the
* later stages move nothing at the release and a dummy in reset loads its clock as before.
* Forcing q alone would leave n2 high in those stages, and the release would toggle them.
.subckt div2 vdd vss rstb in out outb
* stage 1: n1 = not D while in is low (D = q)
Np1 x q vdd vdd pmos_lvt l=20n nfin=2
Np2 n1 in x vdd pmos_lvt l=20n nfin=2
Nn1 n1 q r1 vss nmos_lvt l=20n nfin=2
* n1 high in reset, 4 fins keep the stack fast
Nr1 r1 rstb vss vss nmos_lvt l=20n nfin=4
Nrp1 n1 rstb vdd vdd pmos_lvt l=20n nfin=1
* n1 keeper
* A keeper gated by n2 or q would fight n1 at the rising edge, because both still hold the
* old state.
Nk1ip n1b n1 vdd vdd pmos_lvt l=20n nfin=1
Nk1in n1b n1 vss vss nmos_lvt l=20n nfin=1
Nk1p n1 n1b vdd vdd pmos_rvt l=60n nfin=1
Nk1n n1 n1b vss vss nmos_rvt l=60n nfin=1
* stage 2: n2 precharged high while in is low, n2 = not n1 once in rises
Np3 n2 in vdd vdd pmos_lvt l=20n nfin=2
Nn2 n2 n1 y vss nmos_lvt l=20n nfin=2
Nn3 y in vss vss nmos_lvt l=20n nfin=2
* n2 keeper
Nk2ip n2b n2 vdd vdd pmos_lvt l=20n nfin=1
Nk2in n2b n2 vss vss nmos_lvt l=20n nfin=1
Nk2p n2 n2b vdd vdd pmos_rvt l=60n nfin=1
Nk2n n2 n2b vss vss nmos_rvt l=60n nfin=1
* stage 3: q = not n2 while in is high
Np4 q n2 vdd vdd pmos_lvt l=20n nfin=2
* q high in reset
* The cut sits at q's end so that Nn4 sees the same nodes and the clock load stays.
Nr3 q rstb r3 vss nmos_lvt l=20n nfin=4
Nrp3 q rstb vdd vdd pmos_lvt l=20n nfin=1
Nn4 r3 in w vss nmos_lvt l=20n nfin=2
Nn5 w n2 vss vss nmos_lvt l=20n nfin=2
* q keeper
Nqip qi q vdd vdd pmos_lvt l=20n nfin=1
Nqin qi q vss vss nmos_lvt l=20n nfin=1
Nk3p q qi vdd vdd pmos_rvt l=60n nfin=1
Nk3n q qi vss vss nmos_rvt l=60n nfin=1
* outputs
* 3 fins: next stage's clock (~10 fins of gate), or PFD fb and logic (~5 fF)
Nop out qi vdd vdd pmos_lvt l=20n nfin=3
Non out qi vss vss nmos_lvt l=20n nfin=3
Nobp outb q vdd vdd pmos_lvt l=20n nfin=2
Nobn outb q vss vss nmos_lvt l=20n nfin=2
* wire loads
Cw1 r1 vss {0.15f*wire}
Cw2 x vss {0.15f*wire}
Cw3 n1 vss {0.15f*wire}
Cw4 n1b vss {0.15f*wire}
Cw5 n2 vss {0.15f*wire}
Cw6 y vss {0.15f*wire}
Cw7 n2b vss {0.15f*wire}
Cw8 r3 vss {0.15f*wire}
Cw9 q vss {0.15f*wire}
Cw10 w vss {0.15f*wire}
Cw11 qi vss {0.15f*wire}
.ends div2
