* Behavioural bias
* The behavioural pumps and oscillator take their currents as parameters, so nb and pb only
* get plausible mirror-gate levels here.
.subckt bias vdd vss nb pb
Bn  n1  vss v = 0.30
Rn  n1  nb  10k
Cn  nb  vss 100f
Bp  p1  vss v = v(vdd,vss) - 0.30
Rp  p1  pb  10k
Cp  pb  vss 100f
.ends bias
