* refbuf, behavioural (benches/behav: for closing the loop on behavioural blocks only; never in
* circuits/). Same name and ports as the transistor block: vdd vss in out.
* A comparator at vdd/2 whose output rises through 500 ohm into its own 10 fF and the load
* (edges of ~10 ps), as the inverter chain's last stage would.
.subckt refbuf vdd vss in out
Bo  o1  vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(in,vss) - 0.5*v(vdd,vss)) / 0.01))
Ro  o1  out 500
Co  out vss 10f
.ends refbuf
