nitpick-zero calibration: pretrim, search and residual, no tone
.include fixture.sp

* SCHEDULE
* Clock edges cross mid-rail at 20.1 ns + k 40 ns, and the search runs on that clock from
* the capture of CAL_EN to the last strobe, as in the product. The pretrim offset is read before
* CAL_EN, at the reset code with the half step on the P side and the LNA on, as after done.
* After the last strobe the clock holds low for two periods, which delays only the registering
* of bit 0, so the final code can be read with the LNA still off and the half step applied.
.param t_cal=180.6n t_tone=2u t_stop=850n rf_emf=0 rf_emf_2=0
VCLKF clk_free 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
VCLKG clk_gate 0 pwl(0 1 530n 1 530.2n 0 610n 0 610.2n 1)
BCLK clk_emf 0 v=v(clk_free)*v(clk_gate)

* 50 ps steps, 22 a LO period, gave the residual within 0.01 mV of a 25 ps run at ff_hot.
.tran 50p {t_stop} 0 50p
.control
save v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save @r.xrx.xmix.xrxp.rbody[i] @r.xrx.xmix.xrxn.rbody[i]
run
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) @r.xrx.xmix.xrxp.rbody[i] @r.xrx.xmix.xrxn.rbody[i]
.endc
.end
