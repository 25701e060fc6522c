nitpick-zero power-up: every self-biased block starting, and a calibration right after power-up
.include ../cells/rx_i.sp
.include board.sp

* SCHEDULE
* VDD and the reference current ramp up together over the first microsecond, with RST_N held low
* until the clock edge after the ramp. The calibration is requested 0.6 ns after the third edge
* from there. The run goes on until the board's DC block has charged, and the residual is read at
* its end.
.param t_ramp=1u t_reset=1020.6n t_cal=1140.6n t_stop=5000n

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u)
RREF ibias 0 1Meg

* RF SOURCE AND BOARD
RRF 0 rfpin 50
XBOARD rfpin rfg rfs board

* LO, 0.6 V PEAK DIFFERENTIAL
VLOP lo_emf_p 0 dc 0 sin(0 0.3 910e6)
VLON lo_emf_n 0 dc 0 sin(0 -0.3 910e6)
RLOP lo_emf_p lo_p 50
RLON lo_emf_n lo_n 50

* CLOCK AND CONTROLS
* The clock and RST_N follow the supply's ramp, as from a driver on the same supply.
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
RCLK clk_emf clk 50
VCAL cal_emf 0 pwl(0 0 {t_cal} 0 {t_cal+200p} {vdd})
RCAL cal_emf cal_en 50
VRST rst_emf 0 pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
RRST rst_emf rst_n 50

* CHANNEL
XRX rfg rfs lo_p lo_n bbout_p bbout_n clk cal_en rst_n done code5 code4 code3 code2 code1 code0 ibias vdd 0 rx_i

* LOADS
CLBP bbout_p 0 1p
CLBN bbout_n 0 1p
RLB bbout_p bbout_n 100k
CLDONE done 0 0.2p
CLC5 code5 0 0.2p
CLC4 code4 0 0.2p
CLC3 code3 0 0.2p
CLC2 code2 0 0.2p
CLC1 code1 0 0.2p
CLC0 code0 0 0.2p

* The LO's 22 steps a period set the step; the start-up tails are microseconds long.
.tran 50p {t_stop} 0 50p
.control
save v(vdd) v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save @m.xrx.xlna.xm2.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlna.xmb.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xref.msky130_fd_pr__nfet_01v8[id]
save @m.xrx.xmix.xpd.msky130_fd_pr__pfet_01v8_lvt[id] @r.xrx.xmix.xrxp.rbody[i] @r.xrx.xmix.xrxn.rbody[i]
run
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd) v(clk) v(cal_en) v(done) v(bbout_p) v(bbout_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) @m.xrx.xlna.xm2.msky130_fd_pr__nfet_01v8[id] @m.xrx.xlna.xmb.msky130_fd_pr__nfet_01v8[id] @m.xrx.xdac.xref.msky130_fd_pr__nfet_01v8[id] @m.xrx.xmix.xpd.msky130_fd_pr__pfet_01v8_lvt[id] @r.xrx.xmix.xrxp.rbody[i] @r.xrx.xmix.xrxn.rbody[i]
.endc
.end
