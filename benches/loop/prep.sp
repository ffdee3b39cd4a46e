* Loop presets
* The operating point of the core and source with the PFD idle, written node by node under
* the loop deck's names into pre.dat.
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* core as dolmen_core, PFD idle
xbias vdd 0 nb pb bias
xcpf  vdd 0 lo hi lo hi nb pf dumpf cp_fine
xdbf  vdd 0 nb pf dumpf dumpbuf
xlff  vdd 0 pf vf vmref lo vm lf_fine
xdbm  vdd 0 nb vmref vm dumpbuf
xcpc  vdd 0 lo hi lo hi nb vc dumpc cp_coarse
xdbc  vdd 0 nb vc dumpc dumpbuf
vvc vcs 0 @VC0@
rvc vcs vc 1

* source at the preset band, vr near its operating point
vb0 b0 0 {@B0@*vdd}
vb1 b1 0 {@B1@*vdd}
vb2 b2 0 {@B2@*vdd}
vb3 b3 0 {@B3@*vdd}
vb4 b4 0 {@B4@*vdd}
vvr vr 0 @VR0@
xsrc vdd 0 b0 b1 b2 b3 b4 vc vf nb vr vco_src
.control
op
print all > prep_all.txt
echo "prep_vm = $&v(vm)"
echo "prep_vf = $&v(vf)"
echo "prep_vbp_fine = $&v(xcpf.vbp)"
echo "prep_vbp_coarse = $&v(xcpc.vbp)"
echo "prep_nb = $&v(nb)"
.endc
.end
