model bench: the channel on transistors with its search logic, four -60 dBm tones, no calibration
@INCLUDES@

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd ibias 20u
RREF ibias 0 1Meg

* RF SOURCE AND BOARD
* 632.5 uV of EMF into 50 ohm is -60 dBm available. Four tones in series, 2.5, 5, 10 and 20 MHz
* above the LO, all starting together; each is written out as the voltage across its own source.
VRF1 rf_emf rf_1 dc 0 sin(0 632.5u 912.5e6 @TONE_START@)
VRF2 rf_1 rf_2 dc 0 sin(0 632.5u 915e6 @TONE_START@)
VRF3 rf_2 rf_3 dc 0 sin(0 632.5u 920e6 @TONE_START@)
VRF4 rf_3 0 dc 0 sin(0 632.5u 930e6 @TONE_START@)
RRF rf_emf rfpin 50
XBOARD rfpin rfg rfs board

* LO, 0.6 V PEAK DIFFERENTIAL
VLOP lo_emf_p 0 dc 0 sin(0 0.3 910e6)
VLON lo_emf_n 0 dc 0 sin(0 -0.3 910e6)
RLOP lo_emf_p lo_p 50
RLON lo_emf_n lo_n 50

* CLOCK AND CONTROLS
* CAL_EN stays low, so after reset the code is 32 with the half step on the P side and the LNA on.
VCLK clk_emf 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
RCLK clk_emf clk 50
VCAL cal_emf 0 0
RCAL cal_emf cal_en 50
VRST rst_emf 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 10n 0 10.2n {vdd})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_emf) v(rf_1) v(rf_2) v(rf_3) v(bbout_p) v(bbout_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 25p @STOP@ 0 25p
let tone_912 = v(rf_emf) - v(rf_1)
let tone_915 = v(rf_1) - v(rf_2)
let tone_920 = v(rf_2) - v(rf_3)
let tone_930 = v(rf_3)
wrdata channel_tones.dat tone_912 tone_915 tone_920 tone_930 v(bbout_p) v(bbout_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
