nitpick-zero channel: one calibration, the residual window, then a 915 MHz tone
.include fixture.sp

* SCHEDULE
* Clock edges cross mid-rail at 20.1 ns + k 40 ns. CAL_EN crosses 0.6 ns after the edge at
* 100.1 ns, the latest place in a period, so the search takes its longest.
* 632.5 uV of EMF into 50 ohm is -60 dBm available.
.param t_cal=100.6n t_tone=700n t_stop=1160n rf_emf=632.5u rf_emf_2=0
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)

* The tone's start, carried to the measurement as a node voltage in seconds
VSCHED sched_tone 0 {t_tone}

.tran 25p {t_stop} 0 25p
.control
save v(sched_tone) v(rf_emf) v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xrx.xmix.rf)
save @m.xrx.xlna.xm2.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlna.xmb.msky130_fd_pr__nfet_01v8[id] @m.xrx.xmix.xna.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlo.xdio.msky130_fd_pr__nfet_01v8[id] @m.xrx.xbb.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xtrack.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xref.msky130_fd_pr__nfet_01v8[id]
run
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(sched_tone) v(rf_emf) v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(rfpin) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xrx.xmix.rf) @m.xrx.xlna.xm2.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlna.xmb.msky130_fd_pr__nfet_01v8[id] @m.xrx.xmix.xna.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlo.xdio.msky130_fd_pr__nfet_01v8[id] @m.xrx.xbb.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xtrack.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xref.msky130_fd_pr__nfet_01v8[id]
.endc
.end
