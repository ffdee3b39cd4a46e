* test header: 0.7 V, 25 C
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wire=1
