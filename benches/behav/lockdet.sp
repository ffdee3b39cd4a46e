* Behavioural lock detector
* As the transistor block, up is sampled at refb and dn at fdiv, each delayed by ~100 ps, and
* phase_ok (both samples low) is retimed at the next refb edge. The delays are three re-squared
* RC stages of 45 ps, and the samplers are latches as in the behavioural div2.
.subckt lockdet vdd vss refb fdiv up dn phase_ok
* delay lines
Ba0 a0 vss v = 0.5*(1+tanh((v(refb,vss)-0.5*v(vdd,vss))/0.02))
Ra1 a0 a1r 1k
Ca1 a1r vss 45f
Ba1 a1 vss v = 0.5*(1+tanh((v(a1r,vss)-0.5)/0.02))
Ra2 a1 a2r 1k
Ca2 a2r vss 45f
Ba2 a2 vss v = 0.5*(1+tanh((v(a2r,vss)-0.5)/0.02))
Ra3 a2 a3r 1k
Ca3 a3r vss 45f
Bck ck vss v = 0.5*(1+tanh((v(a3r,vss)-0.5)/0.02))
Bb0 b0 vss v = 0.5*(1+tanh((v(fdiv,vss)-0.5*v(vdd,vss))/0.02))
Rb1 b0 b1r 1k
Cb1 b1r vss 45f
Bb1 b1 vss v = 0.5*(1+tanh((v(b1r,vss)-0.5)/0.02))
Rb2 b1 b2r 1k
Cb2 b2r vss 45f
Bb2 b2 vss v = 0.5*(1+tanh((v(b2r,vss)-0.5)/0.02))
Rb3 b2 b3r 1k
Cb3 b3r vss 45f
Bcf cf vss v = 0.5*(1+tanh((v(b3r,vss)-0.5)/0.02))
* sample up at ck
Bma vss ma i = 1f/2p * 0.5*(1-tanh((v(ck,vss)-0.4)/0.01)) * (0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/0.02)) - v(ma,vss))
Cma ma vss 1f
Rlma ma vss 1e9
Bsa vss sa i = 1f/2p * 0.5*(1+tanh((v(ck,vss)-0.6)/0.01)) * (v(ma,vss) - v(sa,vss))
Csa sa vss 1f
Rlsa sa vss 1e9
* sample dn at cf
Bmb vss mb i = 1f/2p * 0.5*(1-tanh((v(cf,vss)-0.4)/0.01)) * (0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/0.02)) - v(mb,vss))
Cmb mb vss 1f
Rlmb mb vss 1e9
Bsb vss sb i = 1f/2p * 0.5*(1+tanh((v(cf,vss)-0.6)/0.01)) * (v(mb,vss) - v(sb,vss))
Csb sb vss 1f
Rlsb sb vss 1e9
* retime (1 - sa)(1 - sb) at refb's rising edge
Bmr vss mr i = 1f/2p * 0.5*(1-tanh((v(a0,vss)-0.4)/0.01)) * ((1 - v(sa,vss))*(1 - v(sb,vss)) - v(mr,vss))
Cmr mr vss 1f
Rlmr mr vss 1e9
Bsr vss sr i = 1f/2p * 0.5*(1+tanh((v(a0,vss)-0.6)/0.01)) * (v(mr,vss) - v(sr,vss))
Csr sr vss 1f
Rlsr sr vss 1e9
Bo  o0 vss v = v(vdd,vss) * 0.5*(1+tanh((v(sr,vss)-0.5)/0.05))
Ro  o0 phase_ok 500
Co  phase_ok vss 5f
* DC path for each state node, refreshed each cycle
.ends lockdet
