* dumpbuf, behavioural (benches/behav only). Ports: vdd vss nb in out.
* A unity-gain follower with 20 ohm of output resistance (the transistor block's closed-loop
* output resistance at the pump's 300 uA: 6 mV) and 200 fF on its output (its compensation; it
* also keeps the output's time constant at 4 ps, which the simulator's steps resolve). Its input
* draws no current.
.subckt dumpbuf vdd vss nb in out
Bf  o1  vss v = v(in,vss)
Ro  o1  out 20
Co  out vss 200f
.ends dumpbuf
