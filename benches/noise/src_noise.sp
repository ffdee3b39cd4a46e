* Source and bias noise into vr
* vr is held at the ring's mean level. xs takes nb from the real bias and xo from an ideal
* source, so xo gives the source's own noise and the difference gives the bias's.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
xb vdd 0 nb pb bias

* band bits and controls
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vb3 b3 0 @B3@
Vb4 b4 0 @B4@
Vc vc 0 @VC@
Vf vf 0 @VF@

* both sources into held vr
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vrs vco_src
xo vdd 0 b0 b1 b2 b3 b4 vc vf nbo vro vco_src
Vnbo nbo 0 0
Vrs vrs 0 @VR@ ac 1
Vro vro 0 @VR@ ac 1
Hs os 0 Vrs 1
Ho oo 0 Vro 1

.control
set filetype=ascii
op
let nbv = v(nb)
alter Vnbo dc = $&nbv
echo "src_nb = $&nbv"
echo "src_i_vr = $&i(Vrs)"
noise v(os) Vrs dec 5 1e5 1e10
setplot noise1
write src_total.raw
noise v(oo) Vro dec 5 1e5 1e10
setplot noise3
write src_own.raw
echo "src_noise_done = 1"
.endc
.end
