* Bias current at one point
* Run at the six points (the architecture, section Blocks; design review, fault R6):
*   make bench B=bias_pts CORNER=tt|ss|ff TEMP=-40|125
* IU is read through replicas of the two output devices, each with its drain held at its
* gate, so a replica carries exactly the bias device's current. ir_mv is IU x R1, and the
* vlo/vhi figures are at 0.95 and 1.05 x vdd. t_start_ns runs from a 100 ns supply ramp
* until IU is within 2 % of its final value.
.include header.spice
.include cells.spice
.param rbias=49k
* R1 at this corner
Rval rv 0 {rbias*rfac}
Vrv rv 0 0
Vdd vdd 0 dc {vdd} PWL(0 0 100n {vdd})
xb vdd 0 nb pb bias
* next stages' mirrors
Nln  vdd nb 0 0 nmos_lvt l=40n nfin=8
Nlp  0 pb vdd vdd pmos_lvt l=40n nfin=8
* replicas, drains held at their gates
En   dn 0 nb 0 1
Nrn  dn nb 0 0 nmos_lvt l=40n nfin=2
Ep   dp 0 pb 0 1
Nrp  dp pb vdd vdd pmos_lvt l=40n nfin=2
.control
op
let rohm = @Rval[resistance]
let iu_ua = -i(En)*1e6
let iu_pb_ua = i(Ep)*1e6
let ir_mv = iu_ua*1e-6*rohm*1e3
let vnom = v(vdd)
echo "iu_ua = $&iu_ua"
echo "iu_pb_ua = $&iu_pb_ua"
echo "ir_mv = $&ir_mv"
let vlo = vnom*0.95
let vhi = vnom*1.05
set svlo = $&vlo
set svhi = $&vhi
set svnom = $&vnom
alter Vdd dc=$svlo
op
let ir_vlo_mv = -i(En)*@Rval[resistance]*1e3
echo "ir_vlo_mv = $&ir_vlo_mv"
alter Vdd dc=$svhi
op
let ir_vhi_mv = -i(En)*@Rval[resistance]*1e3
echo "ir_vhi_mv = $&ir_vhi_mv"
alter Vdd dc=$svnom
tran 1n 3u
meas tran iu_end find i(En) at=3u
let iu = -i(En)
let lvl = -iu_end*0.98
meas tran t_start when iu=lvl cross=last
let t_start_ns = (t_start-100n)*1e9
echo "t_start_ns = $&t_start_ns"
.endc
.end
