* bias_pts: band unit current IU and IU*R at one (corner, temperature) point, and over vdd +-5 %
* (the architecture, section Blocks; design review, fault R6). Run at the six points:
*   make bench B=bias_pts CORNER=tt|ss|ff TEMP=-40|125
* IU is read through bench replicas of the two output devices, each with its drain held at its
* own gate by a bench source, so a replica carries exactly the current of the bias's device.
* Prints iu_ua, ir_mv (IU x R1, R1 = 49 kohm x rfac, the diode-voltage resistor of the bias),
* iu_pb_ua (the PMOS side), ir_vlo_mv and ir_vhi_mv (at 0.95 and 1.05 x the corner's vdd),
* and t_start_ns (time from a 100 ns supply ramp until IU is within 2 % of its final value).
.include header.spice
.include cells.spice
.param rbias=49k
* the bias's resistor value at this corner, read back by the control block
Rval rv 0 {rbias*rfac}
Vrv rv 0 0
Vdd vdd 0 dc {vdd} PWL(0 0 100n {vdd})
xb vdd 0 nb pb bias
* next stages: gates of the oscillator source and the pumps (a few mirrors on each line)
Nln  vdd nb 0 0 nmos_lvt l=40n nfin=8
Nlp  0 pb vdd vdd pmos_lvt l=40n nfin=8
* replicas: nmos_lvt and pmos_lvt, 2 fins, l=40n, drains held at their gates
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
