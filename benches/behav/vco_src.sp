* Behavioural ring source
* With the behavioural ring it forms an ideal oscillator, and vr carries the frequency at
* 0.1 V per GHz. f = f16 + fstep (code - 16) + kc (vc - vmid) + kf (vf - vmid) (the
* architecture, section Loop equations). vmid is lf_fine's vq/2, so f = f16 at vc = vf = vm.
* foff adds a frequency error for frequency-step runs.
.subckt vco_src vdd vss band0 band1 band2 band3 band4 vc vf nb vr f16=4.0e9 fstep=150e6 kc=3.5e9 kf=350e6 vmid={0.5*vdd*0.98385} foff=0
Bcode code vss v = 0.5*(1+tanh((v(band0,vss)-0.5*v(vdd,vss))/0.02)) + 2*0.5*(1+tanh((v(band1,vss)-0.5*v(vdd,vss))/0.02))
+ + 4*0.5*(1+tanh((v(band2,vss)-0.5*v(vdd,vss))/0.02)) + 8*0.5*(1+tanh((v(band3,vss)-0.5*v(vdd,vss))/0.02))
+ + 16*0.5*(1+tanh((v(band4,vss)-0.5*v(vdd,vss))/0.02))
Bf   vr0 vss v = 1e-10 * (f16 + fstep*(v(code,vss) - 16) + kc*(v(vc,vss) - vmid) + kf*(v(vf,vss) - vmid) + foff)
Rvr  vr0 vr  100
Cvr  vr  vss 50f
* V-to-I gate loads
Cgc  vc  vss 2f
Cgf  vf  vss 2f
.ends vco_src
