* Oscillator supply rejection for the model
* vr is held at the ring's mean level, and vc, vf and vq do not follow the tone.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd} ac 1
xb vdd 0 nb pb bias

* band bits through kit buffers on vdd, as from the logic
Vs0 sb0 0 @B0@
Vs1 sb1 0 @B1@
Vs2 sb2 0 @B2@
Vs3 sb3 0 @B3@
Vs4 sb4 0 @B4@
xbb0 0 vdd sb0 b0 BUFx2_ASAP7_75t_R
xbb1 0 vdd sb1 b1 BUFx2_ASAP7_75t_R
xbb2 0 vdd sb2 b2 BUFx2_ASAP7_75t_R
xbb3 0 vdd sb3 b3 BUFx2_ASAP7_75t_R
xbb4 0 vdd sb4 b4 BUFx2_ASAP7_75t_R

* controls held
Vc vc 0 @VC@
Vf vf 0 @VF@

* source into held vr
xs vdd 0 b0 b1 b2 b3 b4 vc vf nb vrs vco_src
Vrs vrs 0 @VR@

.control
op
echo "supply_i_vr = $&i(Vrs)"
ac dec 10 1e3 1e8

* df/f per volt: source current times the ring's df/dI
let rej = mag(i(Vrs))*@KVR@/@F0@
let rdeg = 180/pi*cph(i(Vrs))
wrdata rej.dat rej rdeg
echo "supply_done = 1"
.endc
.end
