* tapbuf, behavioural (benches/behav only). Ports: vdd vss in inb out.
* Switches where in and inb cross (design review, fault R2): out = vdd when in > inb, through
* 300 ohm into 10 fF and its load (edges ~10 ps into a 20 fF lane).
.subckt tapbuf vdd vss in inb out
Bo  o0  vss v = v(vdd,vss) * 0.5*(1+tanh((v(in,vss)-v(inb,vss))/0.01))
Ro  o0  out 300
Co  out vss 10f
.ends tapbuf
