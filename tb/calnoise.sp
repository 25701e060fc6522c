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
* The LO is stopped. Both gates sit at the limiter's output common mode for the balanced run, and
* at its high and low levels for the held run, each behind the limiter's 387 ohm load. The levels
* follow the supply as the limiter's do. The limiter's bias input takes I_LO as a diode.
VLOP lo_gate_p 0 {vdd - 0.41}
VLON lo_gate_n 0 {vdd - 0.41}
XRLOP lo_gate_p lo_swp 0 sky130_fd_pr__res_high_po w=5.73 l=5.63
XRLON lo_gate_n lo_swn 0 sky130_fd_pr__res_high_po w=5.73 l=5.63
XLOBIAS i_lo i_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PROBES
* Noiseless bench sources: an AC current into the P-side mixer output and into SW. With one switch
* held the N side loses its share of the switched current, and the loop keeps the switched current
* as it is, so the N output sits about 85 mV higher; only the held side's SW noise is read there.
IPROBE_OUT 0 mix_p dc 0 ac 0
IPROBE_SW 0 xmix.sw dc 0 ac 0

* MIXER AND DAC AT MID CODE
XMIX lna_out lo_swp lo_swn mix_p mix_n filter_p filter_n i_mix vdd 0 mixer
VC5 c5 0 {vdd}
VC0 c0 0 0
VHALF half 0 {vdd}
XDAC mix_p mix_n c5 c0 c0 c0 c0 c0 half i_dac vdd 0 offset_dac

* BB AMP, COMPARATOR AND LOAD
* The comparator is held in reset. Its static preamplifier is the part whose noise reaches the decision.
XBB filter_p filter_n bbout_p bbout_n i_bb vdd 0 bbamp
* The comparator is held in reset for .noise and .ac, and strobes once in the latch's transient.
VCLK clk 0 dc 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
XCMP bbout_p bbout_n clk cmp_p cmp_n vdd 0 comparator
CLBP bbout_p 0 1p
CLBN bbout_n 0 1p
RLB bbout_p bbout_n 100k

* WIRE LOADS
* The channel top's estimates for the nets between blocks
CW_LNA lna_out 0 30f
CW_LOP lo_swp 0 25f
CW_LON lo_swn 0 25f
CW_DACP mix_p 0 20f
CW_DACN mix_n 0 20f
CW_MIXP filter_p 0 10f
CW_MIXN filter_n 0 10f
CW_BBP bbout_p 0 15f
CW_BBN bbout_n 0 15f

.control
* Each analysis opens a plot of its own, so figures are carried between them as variables.

* The noise is integrated from 1 MHz. One calibration's six decisions span 200 ns from the first
* strobe to the last, and noise below about 1 MHz moves little over that time, so it acts as an
* offset that the search trims with the rest.
op
let supply = v(vdd)
let lo_high = supply - 0.12
let lo_low = supply - 0.74
set lo_high = "$&lo_high"
set lo_low = "$&lo_low"
set supply = "$&supply"

* BALANCED
* Both switches half on: the noise of everything after the switches, and of the switched current
* at baseband, which reaches both outputs alike. Integrated to 3 GHz at the BB output and at the
* comparator preamplifier's output, the latter referred back by its gain.
noise v(bbout_p, bbout_n) vrf dec 20 1meg 3g
set bbout_balanced = "$&onoise_total"
noise v(xcmp.pre_p, xcmp.pre_n) vrf dec 20 1meg 3g
set preamp_balanced = "$&onoise_total"
alter @iprobe_out[acmag] = 1
ac dec 20 1meg 3g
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
* the impedance there, then carried to the BB output by the transfer above. Switching by a square
* wave folds the bands around every odd LO harmonic, with weights 8/(n pi)^2 that sum to 1 over
* both sidebands, so the density at 910 MHz stands for all of them. That is exact for white noise
* and an overestimate where the density at SW falls above the LO frequency, as it does here.
alter vlop dc = $lo_high
alter vlon dc = $lo_low
noise v(xmix.sw) vrf lin 2 909.5meg 910.5meg
set sw_noise = "$&onoise_total"
alter @iprobe_sw[acmag] = 1
ac lin 1 910meg 910meg
let sw_impedance = abs(v(xmix.sw))
let sw_current_squared = $sw_noise^2/1e6/sw_impedance^2
let folded = sqrt(sw_current_squared*$transfer_total)
set folded = "$&folded"
alter @iprobe_sw[acmag] = 0

* LATCH
* The StrongARM's own noise, an estimate from its integration phase: each input device's thermal
* noise current (4kT gamma gm, gamma taken as 1) integrates onto its drain node against the signal
* charge gm vin, so the input-referred variance is 4kT gamma over the integral of one device's gm,
* plus the drain nodes' reset noise, 2kTC over that integral squared. The phase runs from the
* strobe until the drain nodes have fallen 0.5 V, where the cross-coupled pair takes over. It is
* referred to the comparator input by the preamplifier's gain.
alter vlop dc = $lo_high
alter vlon dc = $lo_high
save v(xcmp.strobe) v(xcmp.integ_p) @m.xcmp.xin_p.msky130_fd_pr__nfet_01v8[gm] @m.xcmp.xin_p.msky130_fd_pr__nfet_01v8[id]
tran 2p 5n 0 2p
let drop_level = $supply - 0.5
let half_supply = $supply/2
meas tran strobe_start when v(xcmp.strobe)=$&half_supply rise=1
meas tran integration_end when v(xcmp.integ_p)=$&drop_level fall=1
meas tran gm_integral integ @m.xcmp.xin_p.msky130_fd_pr__nfet_01v8[gm] from=strobe_start to=integration_end
meas tran drain_charge integ @m.xcmp.xin_p.msky130_fd_pr__nfet_01v8[id] from=strobe_start to=integration_end
let kelvin = $temp + 273.15
let kt = 1.380649e-23*kelvin
let drain_cap = abs(drain_charge)/0.5
let latch_squared = 4*kt/gm_integral + 2*kt*drain_cap/gm_integral^2
let latch = sqrt(latch_squared)/$gain_low
let latch_noise_mv = latch*1e3
let integration_ps = (integration_end - strobe_start)*1e12

* AT THE COMPARATOR INPUT
let bbout_noise_mv = sqrt($bbout_balanced^2 + $folded^2)*1e3
let cal_noise_mv = sqrt(($preamp_balanced/$gain_low)^2 + $folded^2 + latch^2)*1e3
let cal_noise_3sigma_mv = 3*cal_noise_mv
let folded_mv = $folded*1e3
* The same BBOUT noise as a white current density into one mixer output, for a noise source in a
* transient of the channel
let equivalent_current_pa = sqrt(($bbout_balanced^2 + $folded^2)/$transfer_total)*1e12
print bbout_noise_mv folded_mv latch_noise_mv integration_ps cal_noise_mv cal_noise_3sigma_mv equivalent_current_pa
.endc
.end
