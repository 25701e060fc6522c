model bench: mixer conversion gain and intermodulation at 915 and 916 MHz, loaded as in the mixer bench
@INCLUDES@

* SUPPLIES
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}

* LO
vlop lop_src 0 sin(0 0.3 910e6 0 0 0)
vlon lon_src 0 sin(0 0.3 910e6 0 0 180)
rlop lop_src lop_in 50
rlon lon_src lon_in 50
ilo 0 ibias_lo dc 20u
xlim lop_in lon_in lo_p lo_n ibias_lo vdd_lo 0 lo_limiter

* RF
* LNA output stand-in: its load, four 5.73/3 poly strips, returned to its output level through the
* source. Two sources in series add equal tones at 915 and 916 MHz.
vlna lna_dc 0 {vdd - 0.18}
@TONES@
xrs1 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs2 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs3 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs4 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
imix 0 ibias_mix dc 20u
xmix in lo_p lo_n dacp dacn outp outn ibias_mix vdd_mix 0 mixer

* LOADS
* offset DAC stand-in at mid code and BB amp input stand-in, as in the mixer bench
idac 0 dac_bias dc 19u
xdacd dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp dacp dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn dacn dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xmix.rf) v(outp) v(outn)
tran 25p @STOP@ 0 25p
let filter = v(outp) - v(outn)
wrdata mixer_levels.dat v(xmix.rf) filter
.endc
.end
