* div2, behavioural (benches/behav only). Ports: vdd vss rstb in out outb.
* A master-slave toggle: the master m follows (1 - q) while in is below 0.4 vdd, the slave q
* follows m while in is above 0.6 vdd (no overlap, so no race); time constant 2 ps. rstb low holds
* q and m at 1 (out high, outb low), as the transistor div2: the state right after a rising edge,
* so a stage whose clock is held high moves nothing at the release, and fdiv first rises on the
* 16th input edge. States are 0..1 V on 1 fF; outputs squared at q = 0.5.
.subckt div2 vdd vss rstb in out outb
Bm   vss m  i = 1f/2p * ( 0.5*(1-tanh((v(in,vss)-0.4*v(vdd,vss))/0.01)) * 0.5*(1+tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.02)) * ((1 - v(q,vss)) - v(m,vss)) + 0.5*(1-tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.02)) * (1 - v(m,vss)) )
Cm   m   vss 1f
Rlm m vss 1e9
Bq   vss q  i = 1f/2p * ( 0.5*(1+tanh((v(in,vss)-0.6*v(vdd,vss))/0.01)) * 0.5*(1+tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.02)) * (v(m,vss) - v(q,vss)) + 0.5*(1-tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.02)) * (1 - v(q,vss)) )
Cq   q   vss 1f
Rlq q vss 1e9
Bo   o0  vss v = v(vdd,vss) * 0.5*(1+tanh((v(q,vss)-0.5)/0.05))
Ro   o0  out 500
Co   out vss 5f
Bob  ob0 vss v = v(vdd,vss) * 0.5*(1-tanh((v(q,vss)-0.5)/0.05))
Rob  ob0 outb 500
Cob  outb vss 5f
* 1 Gohm leaks give each state node a DC path (1 us with 1 fF; states are refreshed each cycle)
.ends div2
