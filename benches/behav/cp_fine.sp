* Behavioural fine pump
* Each current falls off within ~0.1 V of its rail, because the real pump clips (design
* review, fault R5). i1 scales as 1/rfac, since the real pump's current follows the bias. mm
* is the sink's excess over the source, as a fraction.
.subckt cp_fine vdd vss up upb dn dnb nb out dump i1=300u mm=0
.param ip = {i1/rfac}
Bup  vss out  i = ip * 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(vdd,out),0)/0.08)
Bdn  out vss  i = ip*(1+mm) * 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(out,vss),0)/0.08)
Bupd vss dump i = ip * 0.5*(1+tanh((v(upb,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(vdd,dump),0)/0.08)
Bdnd dump vss i = ip*(1+mm) * 0.5*(1+tanh((v(dnb,vss)-0.5*v(vdd,vss))/0.02)) * tanh(max(v(dump,vss),0)/0.08)
* switch and drain capacitance
Co   out  vss 5f
Cd   dump vss 5f
.ends cp_fine
