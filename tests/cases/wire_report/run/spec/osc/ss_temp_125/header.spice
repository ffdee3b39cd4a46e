* ss temp=125 wire=1
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 125
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wire=1
