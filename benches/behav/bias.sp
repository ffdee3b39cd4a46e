* bias, behavioural (benches/behav only). Ports: vdd vss nb pb.
* The behavioural pumps and oscillator take their currents as parameters, so nb and pb here only
* give the nets plausible levels (an NMOS and a PMOS mirror gate) through 10 kohm and 100 fF.
.subckt bias vdd vss nb pb
Bn  n1  vss v = 0.30
Rn  n1  nb  10k
Cn  nb  vss 100f
Bp  p1  vss v = v(vdd,vss) - 0.30
Rp  p1  pb  10k
Cp  pb  vss 100f
.ends bias
