* Behavioural dump buffer
* 20 ohm out is the transistor block's closed-loop output resistance (6 mV at 300 uA). The
* 200 fF keeps the output's time constant at 4 ps, which the time step resolves.
.subckt dumpbuf vdd vss nb in out
Bf  o1  vss v = v(in,vss)
Ro  o1  out 20
Co  out vss 200f
.ends dumpbuf
