* Behavioural PFD
* Tri-state. When up and dn are both high a reset follows after two RC stages (~45 ps, inside
* the transistor block's 40-80 ps), so both pumps are briefly on. en low holds both in reset
* (design review, fault R1). Each state is set within ~4 ps by a ~10 ps edge pulse, and reset
* dominates.
.subckt pfd vdd vss en ref fb up upb dn dnb
* edge detectors, 10 ps delayed copy
Brd  rdl0 vss v = v(ref,vss)
Rrd  rdl0 rdl 1k
Crd  rdl  vss 15f
Bfd  fdl0 vss v = v(fb,vss)
Rfd  fdl0 fdl 1k
Cfd  fdl  vss 15f
* reset: both high after 2 x 30 ps, or en low
Bra  ra0 vss v = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/0.02)) * 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/0.02))
Rra  ra0 ra  1k
Cra  ra  vss 30f
Brb  rb0 vss v = 0.5*(1+tanh((v(ra,vss)-0.5)/0.02))
Rrb  rb0 rb  1k
Crb  rb  vss 30f
Brs  rst vss v = 1 - (1 - 0.5*(1+tanh((v(rb,vss)-0.5)/0.02))) * 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.02))
* up state
Bqu  vss qu i = 1f/2p * ( 0.5*(1+tanh((v(ref,vss)-0.5*v(vdd,vss))/0.02)) * 0.5*(1-tanh((v(rdl,vss)-0.5*v(vdd,vss))/0.02)) * (1-v(rst,vss)) * (1-v(qu,vss)) - v(rst,vss)*v(qu,vss) )
Cqu  qu  vss 1f
Rlqu qu vss 1e9
Bqd  vss qd i = 1f/2p * ( 0.5*(1+tanh((v(fb,vss)-0.5*v(vdd,vss))/0.02)) * 0.5*(1-tanh((v(fdl,vss)-0.5*v(vdd,vss))/0.02)) * (1-v(rst,vss)) * (1-v(qd,vss)) - v(rst,vss)*v(qd,vss) )
Cqd  qd  vss 1f
Rlqd qd vss 1e9
* outputs, ~10 ps edges
Bup  up0  vss v = v(vdd,vss) * 0.5*(1+tanh((v(qu,vss)-0.5)/0.05))
Rup  up0  up  500
Cup  up   vss 8f
Bupb upb0 vss v = v(vdd,vss) * 0.5*(1-tanh((v(qu,vss)-0.5)/0.05))
Rupb upb0 upb 500
Cupb upb  vss 8f
Bdn  dn0  vss v = v(vdd,vss) * 0.5*(1+tanh((v(qd,vss)-0.5)/0.05))
Rdn  dn0  dn  500
Cdn  dn   vss 8f
Bdnb dnb0 vss v = v(vdd,vss) * 0.5*(1-tanh((v(qd,vss)-0.5)/0.05))
Rdnb dnb0 dnb 500
Cdnb dnb  vss 8f
* DC path for each state node, refreshed each cycle
.ends pfd
