* Behavioural divide-by-two
* A master-slave toggle with non-overlapping thresholds (0.4 and 0.6 vdd) and 2 ps time
* constants. rstb low holds q and m at 1 as in the transistor div2, so fdiv first rises on
* the 16th input edge after the release.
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
* DC path for each state node, refreshed each cycle
.ends div2
