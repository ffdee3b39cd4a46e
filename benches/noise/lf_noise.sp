* noise bench: fine filter, open-loop noise on vf
* lf_fine in lock: cal low, the pump's port open (the pump is a current source), vm held by an
* ideal source. The resistors' thermal noise and the off cal ties' noise reach vf.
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
