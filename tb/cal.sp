nitpick-zero calibration: pretrim, search and residual, no tone
.include fixture.sp

* SCHEDULE
* Clock edges cross mid-rail at 20.1 ns + k 40 ns, as in the channel bench, but the clock
* holds low for three periods after the second synchroniser edge and for two before done.
* The first pause shows the pretrim offset at the start code with the LNA off, and the
* second the final code with the LNA still off and the half step still applied.
.param t_cal=100.6n t_tone=2u t_stop=930n rf_emf=0
VCLKF clk_free 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
VCLKG clk_gate 0 pwl(0 1 210n 1 210.2n 0 330n 0 330.2n 1 570n 1 570.2n 0 650n 0 650.2n 1)
BCLK clk_emf 0 v=v(clk_free)*v(clk_gate)

* 50 ps steps, 22 a LO period, gave the residual within 0.01 mV of a 25 ps run at ff_hot.
.tran 50p {t_stop} 0 50p
.control
save v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
