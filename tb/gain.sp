nitpick-zero conversion gain over mismatch: a 915 MHz tone at the reset code, no calibration
.include fixture.sp

* SCHEDULE
* CAL_EN stays low, so after reset the code is 32 with the half step on the P side and the LNA on.
* The -60 dBm tone starts at 60 ns, and the gain is read over the 5 MHz period from 100 to 300 ns,
* which holds whole periods of the LO and the RF too.
.param t_cal=10u t_tone=60n t_stop=300n rf_emf=632.5u rf_emf_2=0
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)

.tran 25p {t_stop} 0 25p
.control
save v(rf_emf) v(bbout_p) v(bbout_n)
run
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(rf_emf) v(bbout_p) v(bbout_n)
.endc
.end
