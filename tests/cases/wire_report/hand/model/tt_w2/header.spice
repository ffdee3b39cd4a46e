* tt, 25 C, wire 2 (benches/corner.sh)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 pivrel=1e-5 abstol=1e-11
.temp 25
.param vdd=0.70
.param rfac=1.0
.param cfac=1.0
.param wire=2
