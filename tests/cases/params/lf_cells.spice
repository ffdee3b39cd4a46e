* stand-in cells for the lf deck: ideal parts with known values
* lf_fine: Rq 500, Cq 200p, R4 10k, R5 12k, C1 100f, R3 20k, C3 30f, vf tie 3k
* lf_coarse: Cc 50p, tie 1.5k; replica divider 100k + 100k; dumpbuf and kit buffer ideal
.model tie_f sw vt=0.35 vh=0 ron=3k roff=1e13
.model tie_c sw vt=0.35 vh=0 ron=1.5k roff=1e13
.subckt lf_fine vdd vss in vf vmref cal vm
Rq vdd vq 500
Cq vq vss 200p
R4 vq in 10k
R5 in vss 12k
C1 in vss 100f
R3 in vf 20k
C3 vf vss 30f
R6 vq vmref 100k
R7 vmref vss 100k
Sv vf vm cal vss tie_f
Si in vm cal vss tie_f
.ends
.subckt lf_coarse vc vss cal vm
Cc vc vss 50p
St vc vm cal vss tie_c
.ends
.subckt dumpbuf vdd vss nb in out
E1 out vss in vss 1
.ends
.subckt bias vdd vss nb pb
Rn nb vss 1k
Rp pb vss 1k
.ends
.subckt BUFx2_ASAP7_75t_R vss vdd a y
E1 y vss a vss 1
.ends
