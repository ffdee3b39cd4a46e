* PLL top level
.subckt dolmen_top vdd vss ref_in band0 band1 band2 band3 band4 cal pump_en div_rstb
+ clk0 clk90 clk180 clk270 refb fdiv phase_ok
xcore vdd vss ref_in cal pump_en refb fdiv phase_ok nb vc vf dolmen_core
xosc  vdd vss band0 band1 band2 band3 band4 vc vf nb div_rstb clk0 clk90 clk180 clk270 fdiv dolmen_osc
.ends dolmen_top

* Analog core
* The loop bench's settling run places a behavioural dolmen_osc beside this level.
.subckt dolmen_core vdd vss ref_in cal pump_en refb fdiv phase_ok nb vc vf
* reference path
xrefbuf  vdd vss ref_in refb refbuf
xpfd     vdd vss pump_en refb fdiv up upb dn dnb pfd
xlockdet vdd vss refb fdiv up dn phase_ok lockdet
xbias    vdd vss nb pb bias

* fine path
xcpf     vdd vss up upb dn dnb nb pf dumpf cp_fine
xdbf     vdd vss nb pf dumpf dumpbuf
xlff     vdd vss pf vf vmref cal vm lf_fine

* mid-rail for the cal ties
xdbm     vdd vss nb vmref vm dumpbuf

* coarse path
xcpc     vdd vss up upb dn dnb nb vc dumpc cp_coarse
xdbc     vdd vss nb vc dumpc dumpbuf
xlfc     vc vss cal vm lf_coarse

* wire loads
cw_up    up    vss {0.15f*wire}
cw_upb   upb   vss {0.15f*wire}
cw_dn    dn    vss {0.15f*wire}
cw_dnb   dnb   vss {0.15f*wire}
cw_nb    nb    vss {0.15f*wire}
cw_pb    pb    vss {0.15f*wire}
cw_pf    pf    vss {0.15f*wire}
cw_dumpf dumpf vss {0.15f*wire}
cw_vf    vf    vss {0.15f*wire}
cw_vmref vmref vss {0.15f*wire}
cw_vm    vm    vss {0.15f*wire}
cw_vc    vc    vss {0.15f*wire}
cw_dumpc dumpc vss {0.15f*wire}
cw_refb  refb  vss {0.15f*wire}
cw_fdiv  fdiv  vss {0.15f*wire}
.ends dolmen_core

* Oscillator, tap buffers and /16 divider
.subckt dolmen_osc vdd vss band0 band1 band2 band3 band4 vc vf nb div_rstb
+ clk0 clk90 clk180 clk270 fdiv
xsrc     vdd vss band0 band1 band2 band3 band4 vc vf nb vr vco_src
xring    vr vss p0 p1 p2 p3 n0 n1 n2 n3 vco_ring

* taps: every ring node loaded alike
xt0      vdd vss p0 n0 clk0 tapbuf
xt45     vdd vss p1 n1 clk45 tapbuf
xt90     vdd vss p2 n2 clk90 tapbuf
xt135    vdd vss p3 n3 clk135 tapbuf
xt180    vdd vss n0 p0 clk180 tapbuf
xt225    vdd vss n1 p1 clk225 tapbuf
xt270    vdd vss n2 p2 clk270 tapbuf
xt315    vdd vss n3 p3 clk315 tapbuf

* dummies: a divider input held in reset
xd135    vdd vss vss clk135 dm135 dmb135 div2
xd225    vdd vss vss clk225 dm225 dmb225 div2
xd315    vdd vss vss clk315 dm315 dmb315 div2

* divider /16
xdiv1    vdd vss div_rstb clk45 d1 d1b div2
xdiv2    vdd vss div_rstb d1 d2 d2b div2
xdiv3    vdd vss div_rstb d2 d3 d3b div2
xdiv4    vdd vss div_rstb d3 fdiv d4b div2

* wire loads
cw_vr    vr    vss {0.15f*wire}
cw_p0    p0    vss {0.15f*wire}
cw_p1    p1    vss {0.15f*wire}
cw_p2    p2    vss {0.15f*wire}
cw_p3    p3    vss {0.15f*wire}
cw_n0    n0    vss {0.15f*wire}
cw_n1    n1    vss {0.15f*wire}
cw_n2    n2    vss {0.15f*wire}
cw_n3    n3    vss {0.15f*wire}
cw_c45   clk45 vss {0.15f*wire}
cw_c135  clk135 vss {0.15f*wire}
cw_c225  clk225 vss {0.15f*wire}
cw_c315  clk315 vss {0.15f*wire}
cw_d1    d1    vss {0.15f*wire}
cw_d2    d2    vss {0.15f*wire}
cw_d3    d3    vss {0.15f*wire}
.ends dolmen_osc
