nitpick-zero conversion gain over mismatch: a tone at f_rf (915 MHz) at the reset code, no calibration
.include fixture.sp

* SCHEDULE
* CAL_EN stays low, so after reset the code is 32 with the half step on the P side and the LNA on.
* The -60 dBm tone starts at 60 ns. The gain is read from 100 ns over the longest run of whole
* 5 MHz periods that also holds whole periods of the RF, which at 915 MHz is the one period to
* 300 ns. At 902 and 928 MHz it takes five periods, so a run there must set t_stop=1100n.
.param t_cal=10u t_tone=60n t_stop=300n rf_emf=632.5u rf_emf_2=0
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)

* The RF and LO frequencies go to the measurement as columns of the record, in MHz. A source
* carrying them would change the circuit's matrix, and with it the waves in their last digits.
.csparam f_rf={f_rf} f_lo={f_lo}

.tran 25p {t_stop} 0 25p
.control
save v(rf_emf) v(bbout_p) v(bbout_n)
run
let freq_rf = f_rf / 1e6 + 0 * time
let freq_lo = f_lo / 1e6 + 0 * time
set wr_singlescale
set wr_vecnames
wrdata gain.dat freq_rf freq_lo v(rf_emf) v(bbout_p) v(bbout_n)
.endc
.end
