* corner header for the fit's error tests; the fake ngspice never reads it
.temp 27
.param vdd=1.2
