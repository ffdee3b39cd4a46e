* ss temp=-40 wire=2
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp -40
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wire=2
