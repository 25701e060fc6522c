calibration path noise at the comparator input, LNA off, LO stopped (.noise estimate)
.include ../cells/bias.sp
.include ../cells/lna.sp
.include ../cells/mixer.sp
.include ../cells/offset_dac.sp
.include ../cells/bbamp.sp
.include ../cells/comparator.sp
.include board.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd ibias 20u
RREF ibias 0 1Meg
XBIAS ibias i_lna i_mix i_lo i_bb i_dac vdd 0 bias

* RF SOURCE, BOARD AND LNA, OFF
VRF rf_emf 0 dc 0 ac 1
RRF rf_emf rfpin 50
XBOARD rfpin rfg rfs board
VEN en 0 0
XLNA rfg rfs lna_out en i_lna vdd 0 lna

* SWITCH GATES
* The LO is stopped. Both gates sit at its common mode for the balanced run, and at its high and
* low levels for the held run, each behind the limiter's 387 ohm load. The limiter's bias input
* takes I_LO as a diode.
VLOP lo_gate_p 0 1.39
VLON lo_gate_n 0 1.39
XRLOP lo_gate_p lo_swp 0 sky130_fd_pr__res_high_po w=5.73 l=5.63
XRLON lo_gate_n lo_swn 0 sky130_fd_pr__res_high_po w=5.73 l=5.63
XLOBIAS i_lo i_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PROBES
* Noiseless bench sources: an AC current into the P-side mixer output and into SW, and a DC sink
* that gives the N side the switched current the held switch takes away from it.
IPROBE_OUT 0 mix_p dc 0 ac 0
IPROBE_SW 0 xmix.sw dc 0 ac 0
ISWN mix_n 0 0

* MIXER AND DAC AT MID CODE
XMIX lna_out lo_swp lo_swn mix_p mix_n filter_p filter_n i_mix vdd 0 mixer
VC5 c5 0 {vdd}
VC0 c0 0 0
VHALF half 0 {vdd}
XDAC mix_p mix_n c5 c0 c0 c0 c0 c0 half i_dac vdd 0 offset_dac

* BB AMP, COMPARATOR AND LOAD
* The comparator is held in reset. Its static preamplifier is the part whose noise reaches the decision.
XBB filter_p filter_n bbout_p bbout_n i_bb vdd 0 bbamp
VCLK clk 0 0
XCMP bbout_p bbout_n clk cmp_p cmp_n vdd 0 comparator
CLBP bbout_p 0 1p
CLBN bbout_n 0 1p
RLB bbout_p bbout_n 100k

.control
* Each analysis opens a plot of its own, so figures are carried between them as variables.

* BALANCED
* Both switches half on: the noise of everything after the switches, and of the switched current
* at baseband, which reaches both outputs alike. Integrated 1 kHz to 3 GHz at the BB output and at
* the comparator preamplifier's output, the latter referred back by its gain.
noise v(bbout_p, bbout_n) vrf dec 20 1k 3g
set bbout_balanced = "$&onoise_total"
noise v(xcmp.pre_p, xcmp.pre_n) vrf dec 20 1k 3g
set preamp_balanced = "$&onoise_total"
alter @iprobe_out[acmag] = 1
ac dec 20 1k 3g
let preamp_gain = abs((v(xcmp.pre_p) - v(xcmp.pre_n))/(v(bbout_p) - v(bbout_n)))
let transfer_squared = abs(v(bbout_p) - v(bbout_n))^2
let transfer_energy = integ(transfer_squared)
let last = length(transfer_energy) - 1
let transfer_total = real(transfer_energy[last])
let gain_low = preamp_gain[0]
set transfer_total = "$&transfer_total"
set gain_low = "$&gain_low"
alter @iprobe_out[acmag] = 0

* HELD
* One switch on: the white noise current at SW near the LO frequency, which the switches fold to
* baseband in either output. Its density is read over 1 MHz at 910 MHz from the noise at SW and
* the impedance there, then carried to the BB output by the transfer above.
alter vlop dc = 1.68
alter vlon dc = 1.06
alter iswn dc = 0.15m
noise v(xmix.sw) vrf lin 2 909.5meg 910.5meg
set sw_noise = "$&onoise_total"
alter @iprobe_sw[acmag] = 1
ac lin 1 910meg 910meg
let sw_impedance = abs(v(xmix.sw))
let sw_current_squared = $sw_noise^2/1e6/sw_impedance^2
let folded = sqrt(sw_current_squared*$transfer_total)

* AT THE COMPARATOR INPUT
let bbout_noise_mv = sqrt($bbout_balanced^2 + folded^2)*1e3
let cal_noise_mv = sqrt(($preamp_balanced/$gain_low)^2 + folded^2)*1e3
let cal_noise_3sigma_mv = 3*cal_noise_mv
let folded_mv = folded*1e3
print bbout_noise_mv folded_mv cal_noise_mv cal_noise_3sigma_mv
.endc
.end
