gain deck stand-in for the plot tests
.param vdd=1.8
.param f_rf=915e6
.param f_lo={f_rf - 5e6} f_rf_2={f_rf + 1e6}
.param f_rf=902000000.0
.end
