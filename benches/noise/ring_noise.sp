* Ring device noise over the cycle
* Every ring port is held at one snapshot of the ISF run, and the current each held node takes
* is its noise current. snap.spice adds three .noise runs a snapshot, into p0, into vr and
* their difference, to give the sign of each device's share.
.include header.spice
.include cells.spice
xr vr 0 p0 p1 p2 p3 n0 n1 n2 n3 vco_ring

* held ports
Vp0 p0 0 0 ac 1
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vvr vr 0 0

* currents into p0 and vr as voltages
Hp op 0 Vp0 1
Hv ov 0 Vvr 1

.control
set filetype=ascii
* @SNAP@
echo "ring_noise_done = 1"
.endc
.end
