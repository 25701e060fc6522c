nitpick-zero two tones at f_rf and f_rf_2 (915 and 916 MHz), at the reset code, no calibration
.include fixture.sp

* SCHEDULE
* CAL_EN stays low, so after reset the code is 32 with the LNA on. Both tones start at 60 ns and
* are read over the microsecond from 100 ns, which holds whole periods of 4 to 7 MHz and of the RF.
* A tone of tone_dbm available from 50 ohm has an EMF of sqrt(0.4 W * 10^(tone_dbm/10)) peak.
.param tone_dbm=-38
.param level={tone_dbm}
.param t_cal=10u t_tone=60n t_stop=1100n rf_emf={sqrt(0.4*pwr(10, level/10))} rf_emf_2={rf_emf}
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)

* The tones' and the LO's frequencies go to the measurement as columns of the record, in MHz
.csparam f_rf={f_rf} f_rf_2={f_rf_2} f_lo={f_lo}

.tran 25p {t_stop} 0 25p
.control
save v(rf_emf) v(rf_tone_2) v(bbout_p) v(bbout_n)
run
let freq_rf = f_rf / 1e6 + 0 * time
let freq_rf_2 = f_rf_2 / 1e6 + 0 * time
let freq_lo = f_lo / 1e6 + 0 * time
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat freq_rf freq_rf_2 freq_lo v(rf_emf) v(rf_tone_2) v(bbout_p) v(bbout_n)
.endc
.end
