* Pump start-up (design review, L1)
* The supply rises from 0 in 0.5 ns with every node at 0 V, as in the loop bench. Each pump
* has up held on, with its output held at mid-supply by a source that carries its up current.
* lf_fine runs beside them with its pump node open and cal low. t_start_ns is the latest time
* at which a figure enters its band: up currents 5 %, nb 0.1 %, vq 0.5 %.
.include header.spice
.include cells.spice
vsup vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* bias and its loads
xbi  vdd 0 nb pb bias
* oscillator source's nb gates (142 fins)
Nsrc vdd nb 0 0 nmos_lvt l=40n nfin=142
xdbm vdd 0 nb vmref vm dumpbuf

* mid-rail and output sensors
emid mid 0 vdd 0 0.5
vsf  mid of 0
vsc  mid oc 0

* pumps, up on
xcpf vdd 0 vdd 0 0 vdd nb of df cp_fine
xdbf vdd 0 nb of df dumpbuf
xcpc vdd 0 vdd 0 0 vdd nb oc dc cp_coarse
xdbc vdd 0 nb oc dc dumpbuf

* fine filter, pump node open
xlf  vdd 0 pf vf vmref 0 vm lf_fine

.option reltol=1e-4 chgtol=1e-16
.save i(vsf) i(vsc) v(nb) v(xlf.vq) v(xcpf.vbp) v(xcpc.vbp)
* A 2 ns step times every settle as 0.5 ns did, within 0.1 ns (ss -40 C).
.tran 0.1n 3u 0 2n uic
.control
set noaskquit
run
let up_fine = -i(vsf)
let up_coarse = -i(vsc)
wrdata pump_start.txt up_fine up_coarse v(nb) v(xlf.vq)
shell ../../../bin/settle pump_start.txt t_start_ns up_fine:0.05 up_coarse:0.05 nb:0.001 vq:0.005
* PMOS gates at mid-rail, for the loop's presets
op
let vbp_fine_op_v = v(xcpf.vbp)
let vbp_coarse_op_v = v(xcpc.vbp)
echo "vbp_fine_op_v = $&vbp_fine_op_v"
echo "vbp_coarse_op_v = $&vbp_coarse_op_v"
.endc
.end
