* Reference buffer noise
* The input is held where out crosses vdd/2, and the noise is referred to the input with the
* slew from a transient of the refbuf bench's drive. The 15 fF load stands for the PFD, lock
* detector and logic, whose kit flip-flops stop the DC sweep from converging.
.include header.spice
.include cells.spice
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vin in 0 {vdd/2} ac 1
xr vdd 0 in out refbuf
Cl out 0 {15f*cfac}

* slew run drive
Vp sp 0 PULSE(0 {vdd} 100p 20p 20p 1.98n 4n)
xbi 0 vdd sp ip BUFx2_ASAP7_75t_R
xri vdd 0 ip oi refbuf
Cli oi 0 {15f*cfac}

.control
set filetype=ascii
let half = vddv / 2
let top = vddv
dc Vin 0 $&top 0.5m
meas dc vtrip when v(out) = $&half
alter Vin dc = $&vtrip
echo "ref_trip = $&vtrip"
noise v(out) Vin dec 5 1e5 1e10
setplot noise1
write ref_in.raw
tran 1p 1n
let lo = 0.2 * vddv
let hi = 0.8 * vddv
meas tran tr20 when v(ip) = $&lo rise=1
meas tran tr80 when v(ip) = $&hi rise=1
let slew = 0.6 * vddv / (tr80 - tr20)
echo "ref_slew = $&slew"
echo "ref_noise_done = 1"
.endc
.end
