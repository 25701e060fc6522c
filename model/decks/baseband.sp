model bench: offset DAC, mixer loads and filter, BB amp and comparator; response, DAC, offset, intermodulation
@INCLUDES@

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 20u
rref ibias 0 1meg
xbias ibias i_lna i_mix i_lo i_bb i_dac vdd 0 bias

* LNA OUTPUT
* The LNA's load and stand-in sink hold its output while it is off, behind about 61 ohm.
vlna lna_dc 0 {vdd - 0.18}
xrl1 lna_dc lna_out 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrl2 lna_dc lna_out 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrl3 lna_dc lna_out 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrl4 lna_dc lna_out 0 sky130_fd_pr__res_high_po w=5.73 l=3
xlna_bias i_lna i_lna 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LO
vlop lo_emf_p 0 dc 0 sin(0 0.3 910e6)
vlon lo_emf_n 0 dc 0 sin(0 -0.3 910e6)
rlop lo_emf_p lo_p 50
rlon lo_emf_n lo_n 50
xlo lo_p lo_n lo_swp lo_swn i_lo vdd 0 lo_limiter

* MIXER AND OFFSET DAC
* The code is set as a voltage; the half added before each floor keeps every bit clear of an edge.
xmix lna_out lo_swp lo_swn mix_p mix_n filter_p filter_n i_mix vdd 0 mixer
vcode code 0 32
bbit0 c0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 c1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 c2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 c3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 c4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 c5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
vhalf half 0 0
* The DAC's currents are read through 0 V sources at its outputs.
vsense_p mix_p dac_p 0
vsense_n mix_n dac_n 0
xdac dac_p dac_n c5 c4 c3 c2 c1 c0 half i_dac vdd 0 offset_dac

* BB AMP AND COMPARATOR
* The comparator clock is held low, as after a calibration.
xbb filter_p filter_n outp outn i_bb vdd 0 bbamp
vclk clk_emf 0 0
rclk clk_emf clk 50
xcmp outp outn clk decision_p decision_n vdd 0 comparator

* LOADS
* Logic inputs on the decisions, and the largest load specified at BBOUT
xlogic_n_p logic_p decision_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_p logic_p decision_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n_n logic_n decision_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_n logic_n decision_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload_p outp 0 1p
cload_n outn 0 1p
rload outp outn 100k

* WIRE LOADS
* The estimates of the channel's top level
cwire_lna lna_out 0 30f
cwire_in_p filter_p 0 10f
cwire_in_n filter_n 0 10f
cwire_mix_p mix_p 0 20f
cwire_mix_n mix_n 0 20f
cwire_lo_p lo_swp 0 25f
cwire_lo_n lo_swn 0 25f
cwire_out_p outp 0 15f
cwire_out_n outn 0 15f
cwire_clk clk 0 10f

* BASEBAND STIMULUS
* A differential current at the mixer outputs, where the core's output current flows: AC for the
* response, and equal tones at 5 and 6 MHz for the BB amp's intermodulation.
iac mix_n mix_p dc 0 ac 0
@TONES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RESPONSE
save v(mix_p) v(mix_n) v(filter_p) v(filter_n) v(outp) v(outn)
alter @iac[acmag]=1
ac dec 20 100k 1g
let mixer_re = real(v(mix_p) - v(mix_n))
let mixer_im = imag(v(mix_p) - v(mix_n))
let filter_re = real(v(filter_p) - v(filter_n))
let filter_im = imag(v(filter_p) - v(filter_n))
let output_re = real(v(outp) - v(outn))
let output_im = imag(v(outp) - v(outn))
wrdata baseband_ac.dat mixer_re mixer_im filter_re filter_im output_re output_im
alter @iac[acmag]=0

* DAC
* Differential current and BBOUT at the codes that set one bit each, at 0 and 63, and at 32 with
* the half step moved
save v(outp) v(outn) i(vsense_p) i(vsense_n)
foreach code 0 1 2 4 8 16 32 63
  alter vcode dc = $code
  op
  let dac_output = v(outp) - v(outn)
  let dac_current = i(vsense_n) - i(vsense_p)
  echo "dac_output_$code = $&dac_output"
  echo "dac_current_$code = $&dac_current"
end
alter vcode dc = 32
alter vhalf dc = @VDD@
op
let dac_output = v(outp) - v(outn)
let dac_current = i(vsense_n) - i(vsense_p)
echo "dac_output_half = $&dac_output"
echo "dac_current_half = $&dac_current"
alter vhalf dc = 0

* OFFSET
* LO running, LNA output held, code 32 with the half step on the P side, no tone: 60 ns to
* settle, then 50 LO periods.
@TONES_OFF@
save v(outp) v(outn)
tran 25p 115n 0 25p
let output = v(outp) - v(outn)
meas tran offset_output avg output from=60n to=114.945n
echo "offset_output = $&offset_output"

* BB AMP INTERMODULATION
* LO at rest, so the step can follow the baseband alone.
alter @vlop[sin] = [ 0 0 910e6 ]
alter @vlon[sin] = [ 0 0 910e6 ]
@TONES_ON@
save v(filter_p) v(filter_n) v(outp) v(outn)
tran 0.5n @STOP@ 0 0.5n
let filter = v(filter_p) - v(filter_n)
let output = v(outp) - v(outn)
wrdata baseband_levels.dat filter output
.endc
.end
