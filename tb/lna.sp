LNA with board input network, bias cell, and the mixer as its load
.include ../cells/bias.sp
.include ../cells/lna.sp
.include ../cells/lo_limiter.sp
.include ../cells/mixer.sp
.include board.sp

* SUPPLIES
* The LNA has its own supply source so that its current can be read alone.
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}

* REFERENCE CURRENT
IREF vdd ibias 20u
RREF ibias 0 1Meg

* RF SOURCE AND INPUT NETWORK
* The source resistor is noiseless, so the input-referred density holds every noise source but the
* antenna and the noise factor is referred to T0 = 290 K at any simulation temperature.
Vrf src 0 dc 0 ac 1
Rsrc src pin 50 noisy=0
Xboard pin g s board

* ENABLE
* bridge output, 100 ps edges; low from 30 ns to 70 ns
Ven enraw 0 pulse({vdd} 0 30n 100p 100p 40n 200n)
Ren enraw en 50

* BLOCKS
Xbias ibias ilna imix ilo ibb idac vdd 0 bias
Xlna g s out en ilna vdd_lna 0 lna

* LO
* held at rest through the 50 ohm generators, since .ac and .noise need a fixed operating point
vlop lop_src 0 0
vlon lon_src 0 0
rlop lop_src lop_in 50
rlon lon_src lon_in 50
Xlim lop_in lon_in lo_p lo_n ilo vdd 0 lo_limiter

* MIXER
Xmix out lo_p lo_n dacp dacn outp outn imix vdd 0 mixer

* MIXER LOADS
* offset DAC stand-in at mid code, fed by I_DAC, about 20 uA a side
XDDAC idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDACP dacp idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDACN dacn idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* baseband amplifier input stand-in, 0.1 pF a side
XBBP outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XBBN outn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* stand-in of the baseband amplifier's bias diode, fed by I_BB
XDBB ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* The channel top's estimates for the nets between blocks
CW_LNA out 0 30f
CW_LOP lo_p 0 25f
CW_LON lo_n 0 25f

* BIAS LOOP PROBE
* A series source and a shunt current source across the probe resistor at XA's drain. The
* source shorts the resistor, so the operating point and every other run are unchanged.
vprobe xlna.vg xlna.vg_a dc 0 ac 0
iprobe 0 xlna.vg dc 0 ac 0

.control
* OPERATING POINT
op
let dc_g_v = v(g)
let dc_out_v = v(out)
let dc_cascode_source_v = v(xlna.nd)
let dc_gm_gate_v = v(xmix.rf)
let dc_sw_v = v(xmix.sw)
print dc_g_v dc_out_v dc_cascode_source_v dc_gm_gate_v dc_sw_v

* NOISE FIGURE ESTIMATE
noise v(xmix.rf) vrf lin 1 915e6 915e6 1
let source_density = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + inoise_spectrum^2/source_density)
let total = onoise_spectrum^2
let load = onoise_r.xlna.xrl1.rbody^2 + onoise_r.xlna.xrl1.rhead^2 + onoise_r.xlna.xrl2.rbody^2 + onoise_r.xlna.xrl2.rhead^2
let load = load + onoise_r.xlna.xrl3.rbody^2 + onoise_r.xlna.xrl3.rhead^2 + onoise_r.xlna.xrl4.rbody^2 + onoise_r.xlna.xrl4.rhead^2
let noise_load_pct = 100*load/total
let noise_gate_bias_pct = 100*(onoise_r.xlna.xrb.rbody^2 + onoise_r.xlna.xrb.rhead^2)/total
let noise_mixer_bias_pct = 100*(onoise_r.xmix.xrb.rbody^2 + onoise_r.xmix.xrb.rhead^2)/total
let noise_lg_pct = 100*onoise_r.xboard.rlg^2/total
let noise_input_device_pct = 100*onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8^2/total
print nf_db noise_input_device_pct noise_lg_pct noise_load_pct noise_gate_bias_pct noise_mixer_bias_pct

* NOISE FIGURE OVER THE BAND
* A sweep of more than one point adds an integrated-noise plot after the spectra, so the
* spectra are one plot back.
noise v(xmix.rf) vrf lin 7 902e6 928e6 1
setplot previous
let nf_band_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set noise_band_plot = $curplot

* MATCH AND GAIN
save v(pin) v(src) v(xmix.rf)
ac lin 27 902e6 928e6
let s11_db = db(2*v(pin)/v(src) - 1)
meas ac s11_max_db max s11_db
let gain = db(2*v(xmix.rf)/v(src))
meas ac gain_db find gain at=915e6

* BAND CURVES FOR THE DATASHEET
* S11 again on the noise sweep's seven points, so that both curves share one grid. Each noise
* point costs about 0.6 s, so the band sweep is kept short.
ac lin 7 902e6 928e6
let s11_db = db(2*v(pin)/v(src) - 1)
let nf_band_db = {$noise_band_plot}.nf_band_db
set wr_singlescale
set wr_vecnames
wrdata lna_band.dat s11_db nf_band_db

* BIAS LOOP GAIN
* Middlebrook's method: the voltage and current loop gains combined into the loop gain.
save v(xlna.vg) v(xlna.vg_a) vprobe#branch
alter @vrf[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 100k 10g
let loop_v = -v(xlna.vg_a)/v(xlna.vg)
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100k 10g
let loop_i = i(vprobe)/(1 - i(vprobe))
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac bias_ugf_hz when loop_db=0 fall=1
meas ac bias_phase find loop_phase when loop_db=0 fall=1
meas ac bias_dc_db find loop_db at=100k
let bias_pm_deg = 180 + bias_phase
print bias_pm_deg
alter @iprobe[acmag]=0

* CURRENTS AND ENABLE
save v(vdd) v(xmix.rf) v(xlna.vcas) v(xlna.vg) i(vlna) @m.xlna.xm2.msky130_fd_pr__nfet_01v8[id] @m.xlna.xmb.msky130_fd_pr__nfet_01v8[id] @m.xmix.xna.msky130_fd_pr__nfet_01v8[id]
save @m.xlim.xdio.msky130_fd_pr__nfet_01v8[id] @m.xdbb.msky130_fd_pr__nfet_01v8[id] @m.xddac.msky130_fd_pr__nfet_01v8[id]
tran 10p 110n 0 20p
* The LNA's current is the signal cascode's; the supply also carries the steered copy.
let supply = -i(vlna)
let signal_path = @m.xlna.xm2.msky130_fd_pr__nfet_01v8[id]
meas tran i_on avg signal_path from=10n to=30n
meas tran i_supply avg supply from=10n to=30n
let i_lna_ma = i_on*1e3
let i_lna_supply_ma = i_supply*1e3
meas tran i_bias_lna avg @m.xlna.xmb.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
meas tran i_bias_mix avg @m.xmix.xna.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
meas tran i_bias_lo avg @m.xlim.xdio.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
meas tran i_bias_bb avg @m.xdbb.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
meas tran i_bias_dac avg @m.xddac.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
let i_bias_lna_ua = i_bias_lna*1e6
let i_bias_mix_ua = i_bias_mix*1e6
let i_bias_lo_ua = i_bias_lo*1e6
let i_bias_bb_ua = i_bias_bb*1e6
let i_bias_dac_ua = i_bias_dac*1e6
print i_lna_ma i_lna_supply_ma i_bias_lna_ua i_bias_mix_ua i_bias_lo_ua i_bias_bb_ua i_bias_dac_ua

* Settled means the signal-path current within 1% of its on value or of zero, and the Gm gate
* within 1 mV of its final value. The off value is read at the end of the low phase, the on value
* before the toggle.
meas tran gate_on find v(xmix.rf) at=30n
meas tran gate_off find v(xmix.rf) at=70n
meas tran supply_off find supply at=69n
let supply_step_pct = 100*abs(supply_off - i_supply)/i_supply
let gate_step_mv = 1e3*abs(gate_off - gate_on)
* largest excursion of the Gm gate from its on value through both toggles
let gate_excursion = abs(v(xmix.rf) - gate_on)
meas tran gate_glitch max gate_excursion from=29n to=109n
let gate_glitch_mv = gate_glitch*1e3
let current_off_error = abs(signal_path)/i_on
let current_on_error = abs(signal_path - i_on)/i_on
let gate_off_error = abs(v(xmix.rf) - gate_off)*1e3
let gate_on_error = abs(v(xmix.rf) - gate_on)*1e3
meas tran t_current_off when current_off_error=0.01 cross=last from=30n to=70n
meas tran t_gate_off when gate_off_error=1 cross=last from=30n to=70n
meas tran t_current_on when current_on_error=0.01 cross=last from=70.1n to=110n
meas tran t_gate_on when gate_on_error=1 cross=last from=70.1n to=110n
let en_off_settle_ns = ((t_current_off + t_gate_off + abs(t_current_off - t_gate_off))/2 - 30n)*1e9
let en_on_settle_ns = ((t_current_on + t_gate_on + abs(t_current_on - t_gate_on))/2 - 70.1n)*1e9
let en_on_current_ns = (t_current_on - 70.1n)*1e9
let en_on_gate_ns = (t_gate_on - 70.1n)*1e9

* cascode gate from the EN edge's start to 10% (off) and 90% (on) of the supply
let cascode = v(xlna.vcas)/v(vdd)
meas tran t_cascode_low when cascode=0.1 fall=1
meas tran t_cascode_high when cascode=0.9 rise=1
let cascode_off_ns = (t_cascode_low - 30n)*1e9
let cascode_on_ns = (t_cascode_high - 70.1n)*1e9
* XM4's gate-drain capacitance kicks the gate bias VG when EN falls. Its time constant is taken
* from the tail 5 and 10 ns after the edge, against VG at the end of the low phase.
meas tran vg_5 find v(xlna.vg) at=35n
meas tran vg_10 find v(xlna.vg) at=40n
meas tran vg_off find v(xlna.vg) at=69n
let bias_tau_ns = 5/ln(abs((vg_5 - vg_off)/(vg_10 - vg_off)))

print bias_tau_ns en_off_settle_ns en_on_settle_ns en_on_current_ns en_on_gate_ns cascode_off_ns cascode_on_ns gate_step_mv gate_glitch_mv supply_step_pct
.endc
.end
