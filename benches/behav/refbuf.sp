* Behavioural reference buffer
* For the behavioural loop only, never in circuits/. A comparator at vdd/2 drives 500 ohm into
* 10 fF and the load, for ~10 ps edges as the inverter chain's last stage.
.subckt refbuf vdd vss in out
Bo  o1  vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(in,vss) - 0.5*v(vdd,vss)) / 0.01))
Ro  o1  out 500
Co  out vss 10f
.ends refbuf
