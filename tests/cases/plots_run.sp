channel deck stand-in for the plot tests
.param vdd=1.8
.end
