* Fine filter noise
* lf_fine in lock with cal low and the pump port open, vm held ideal. The resistors and the off
* cal ties reach vf.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd} ac 1
Vcal cal 0 0
Vvm vm 0 {vdd/2}
xf vdd 0 in vf vmref cal vm lf_fine

.control
set filetype=ascii
op
echo "lf_vf = $&v(vf)"
noise v(vf) Vdd dec 5 1e5 1e10
setplot noise1
write lf_vf.raw
echo "lf_noise_done = 1"
.endc
.end
