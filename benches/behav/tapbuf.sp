* Behavioural tap buffer
* Switches where in and inb cross (design review, fault R2), with ~10 ps edges into a 20 fF lane.
.subckt tapbuf vdd vss in inb out
Bo  o0  vss v = v(vdd,vss) * 0.5*(1+tanh((v(in,vss)-v(inb,vss))/0.01))
Ro  o0  out 300
Co  out vss 10f
.ends tapbuf
