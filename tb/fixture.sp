* The channel with its sources, board and loads. The deck that includes it defines the
* parameters t_cal, t_tone, rf_emf and rf_emf_2 (a second tone 1 MHz above the first, for the
* two-tone run), and the clock's EMF at node clk_emf.
.include ../cells/rx_i.sp
.include board.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd ibias 20u
RREF ibias 0 1Meg

* FREQUENCIES
* The LO follows the tone, so a deck or signoff's --at can move the tone alone and keep the 5 MHz
* baseband. The board's losses stay those at 915 MHz.
.param f_rf=915e6
.param f_lo={f_rf - 5e6} f_rf_2={f_rf + 1e6}

* RF SOURCE AND BOARD
VRF rf_emf rf_tone_2 dc 0 sin(0 {rf_emf} {f_rf} {t_tone})
VRF2 rf_tone_2 0 dc 0 sin(0 {rf_emf_2} {f_rf_2} {t_tone})
RRF rf_emf rfpin 50
XBOARD rfpin rfg rfs board

* LO, 0.6 V PEAK DIFFERENTIAL
VLOP lo_emf_p 0 dc 0 sin(0 0.3 {f_lo})
VLON lo_emf_n 0 dc 0 sin(0 -0.3 {f_lo})
RLOP lo_emf_p lo_p 50
RLON lo_emf_n lo_n 50

* CLOCK AND CONTROLS
RCLK clk_emf clk 50
VCAL cal_emf 0 pwl(0 0 {t_cal} 0 {t_cal+200p} {vdd})
RCAL cal_emf cal_en 50
VRST rst_emf 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 10n 0 10.2n {vdd})
RRST rst_emf rst_n 50

* CHANNEL
XRX rfg rfs lo_p lo_n bbout_p bbout_n clk cal_en rst_n done code5 code4 code3 code2 code1 code0 ibias vdd 0 rx_i

* LOADS
* The largest load the channel's output is specified to drive, and pin loads on the logic outputs.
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
