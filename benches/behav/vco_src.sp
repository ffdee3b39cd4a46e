* vco_src, behavioural (benches/behav only). Ports: vdd vss band0 band1 band2 band3 band4 vc vf nb vr.
* With the behavioural vco_ring it forms an ideal oscillator; between the two, vr carries the
* frequency as a voltage, 0.1 V per GHz (it is not the ring's supply here). The frequency is the
* architecture's f = f_band + Kc (vc - vmid) + Kf (vf - vmid), section Loop equations, with
* f_band = f16 + fstep (code - 16) for the band code band4..band0 (each bit at 0/vdd).
* Parameters: f16 (band 16 at mid-rail), fstep, kc, kf (Hz/V), vmid (mid-rail: lf_fine's vq/2,
* i.e. vdd/2 less the 1.6 % drop of its vq filter, so that f = f16 at vc = vf = vm), foff (an added
* frequency error, for frequency-step runs).
.subckt vco_src vdd vss band0 band1 band2 band3 band4 vc vf nb vr f16=4.0e9 fstep=150e6 kc=3.5e9 kf=350e6 vmid={0.5*vdd*0.98385} foff=0
Bcode code vss v = 0.5*(1+tanh((v(band0,vss)-0.5*v(vdd,vss))/0.02)) + 2*0.5*(1+tanh((v(band1,vss)-0.5*v(vdd,vss))/0.02))
+ + 4*0.5*(1+tanh((v(band2,vss)-0.5*v(vdd,vss))/0.02)) + 8*0.5*(1+tanh((v(band3,vss)-0.5*v(vdd,vss))/0.02))
+ + 16*0.5*(1+tanh((v(band4,vss)-0.5*v(vdd,vss))/0.02))
Bf   vr0 vss v = 1e-10 * (f16 + fstep*(v(code,vss) - 16) + kc*(v(vc,vss) - vmid) + kf*(v(vf,vss) - vmid) + foff)
Rvr  vr0 vr  100
Cvr  vr  vss 50f
* the V-to-I input gates on vc and vf
Cgc  vc  vss 2f
Cgf  vf  vss 2f
.ends vco_src
