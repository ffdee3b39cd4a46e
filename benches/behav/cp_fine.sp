* cp_fine, behavioural (benches/behav only). Ports: vdd vss up upb dn dnb nb out dump.
* Current steering: the source current i1 flows into out while up is high and into dump while upb
* is high; the sink current i1*(1+mm) draws from out while dn is high, from dump while dnb is
* high. Each current falls off smoothly within ~0.1 V of its rail (the pump clips, design review,
* fault R5). i1 scales as 1/rfac, as the real pump's current follows the bias (I * R held).
* Parameters: i1 (A), mm (sink over source mismatch, fraction).
.subckt cp_fine vdd vss up upb dn dnb nb out dump i1=300u mm=0
.param ip = {i1/rfac}
Bup  vss out  i = ip * 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(vdd,out),0)/0.08)
Bdn  out vss  i = ip*(1+mm) * 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(out,vss),0)/0.08)
Bupd vss dump i = ip * 0.5*(1+tanh((v(upb,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(vdd,dump),0)/0.08)
Bdnd dump vss i = ip*(1+mm) * 0.5*(1+tanh((v(dnb,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(dump,vss),0)/0.08)
* switch and drain capacitance on the pump's nodes
Co   out  vss 5f
Cd   dump vss 5f
.ends cp_fine
