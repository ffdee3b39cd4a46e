* refbuf: reference buffer, inverter chain (placeholder sizes, first cut follows)
.subckt refbuf vdd vss in out
N1p m1 in vdd vdd pmos_lvt l=20n nfin=8
N1n m1 in vss vss nmos_lvt l=20n nfin=8
N2p out m1 vdd vdd pmos_lvt l=20n nfin=8
N2n out m1 vss vss nmos_lvt l=20n nfin=8
C1 m1 vss {0.15f*wire}
.ends


