* Settling at the first strobe, the schedule and the record of both settling benches.
.include fixture.sp

* SCHEDULE
* Clock edges cross mid-rail at 20.1 ns + k 40 ns, as in the channel bench, and CAL_EN crosses
* 0.6 ns after the edge at 100.1 ns, so E0 is at 140.1 ns and E1 at 180.1 ns. The clock holds low
* from the low phase after E1 to the end, so the start code with the half step and the LNA off stay
* applied. E2 would have come at 220.1 ns. The output settles within about 80 ns of E1 at ss_cold,
* so the run stops 220 ns after E1 and the settled window (the last 70 LO periods) lies well past
* the tail.
.param t_cal=100.6n t_tone=2u t_stop=400n rf_emf=0 rf_emf_2=0
VCLKF clk_free 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
VCLKG clk_gate 0 pwl(0 1 210n 1 210.2n 0)
BCLK clk_emf 0 v=v(clk_free)*v(clk_gate)

.tran 25p {t_stop} 0 25p
.control
save v(clk) v(cal_en) v(bbout_p) v(bbout_n) v(xrx.lna_en)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(cal_en) v(bbout_p) v(bbout_n) v(xrx.lna_en)
.endc
