mixer testbench, LO limiter and mixer converting a 915 MHz tone against a 910 MHz LO
.include ../cells/lo_limiter.sp
.include ../cells/mixer.sp

* SUPPLIES
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}

* LO
* 50 ohm generators, 0.3 V a side in antiphase
vlop lop_src 0 sin(0 0.3 910e6 0 0 0)
vlon lon_src 0 sin(0 0.3 910e6 0 0 180)
rlop lop_src lop_in 50
rlon lon_src lon_in 50

* bias cell stand-in
ilo 0 ibias_lo dc 20u
xlim lop_in lon_in lo_p lo_n ibias_lo vdd_lo 0 lo_limiter

* RF
* LNA output stand-in: its load, four 5.73/3 poly strips (61 ohm), returned to its 1.62 V level
* through the source
vrf rf_src 0 dc 1.62 sin(1.62 1m 915e6) ac 1
xrs1 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs2 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs3 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs4 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3

* bias cell stand-in
imix 0 ibias_mix dc 20u
xmix in lo_p lo_n dacp dacn outp outn ibias_mix vdd_mix 0 mixer

* LOADS
* offset DAC stand-in at mid code, about 19 uA a side
idac 0 dac_bias dc 19u
xdacd dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp dacp dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn dacn dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BB amp input stand-in, 0.1 pF a side
xbbp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* LOOP PROBE
* A series source across the probe resistor at the error amplifier's output and a shunt current
* source. The source shorts the resistor, so the operating point and every other run are unchanged.
vprobe xmix.err xmix.erra dc 0 ac 0
iprobe 0 xmix.err dc 0 ac 0

.save v(vdd_mix) v(outp) v(outn) v(dacp) v(dacn) v(xmix.rf) v(xmix.sw) v(xmix.pbleed) v(xmix.gb)
.save v(lo_p) v(lo_n) v(ibias_mix) i(vmix) i(vlo)
.save @r.xmix.xrxp.rbody[i] @r.xmix.xrxn.rbody[i]
.save @m.xdacp.msky130_fd_pr__nfet_01v8[id] @m.xdacn.msky130_fd_pr__nfet_01v8[id]

.control
* 300 ns of settling, then a window of exactly one 5 MHz period
tran 25p 500n 300n 25p
linearize
let last = length(time) - 2
let tw = time[0,last]

* CURRENTS
* The switches' whole current passes the drain filter resistors, which sit outside the drawn core
let iswitch = abs(@r.xmix.xrxp.rbody[i][0,last]) + abs(@r.xmix.xrxn.rbody[i][0,last])
let idac = abs(@m.xdacp.msky130_fd_pr__nfet_01v8[id][0,last])
let idac = idac + abs(@m.xdacn.msky130_fd_pr__nfet_01v8[id][0,last])
let isw = mean(iswitch)
let isw_ua = 1e6 * isw
let i_mixer_ma = 1e3 * (mean(-i(vmix)[0,last]) - mean(idac))
let i_lo_ma = -1e3 * mean(i(vlo)[0,last])

* DC LEVELS
let vdd_v = mean(v(vdd_mix)[0,last])
let vdacp = mean(v(dacp)[0,last])
let vdacn = mean(v(dacn)[0,last])
let out_cm_v = (vdacp + vdacn) / 2
let out_drop_mv = 1e3 * (vdd_v - out_cm_v)
let rl_ohm = (2 * vdd_v - vdacp - vdacn) / (isw + mean(idac))
let sw_v = mean(v(xmix.sw)[0,last])
let gm_gate_v = mean(v(xmix.gb)[0,last])
let bleed_gate_v = mean(v(xmix.pbleed)[0,last])
let ibias_mix_v = mean(v(ibias_mix)[0,last])
let lo_cm_v = mean(v(lo_p)[0,last] + v(lo_n)[0,last]) / 2
let lo_high_v = maximum(v(lo_p)[0,last])

* SPECTRA
* One-bin DFTs over the window, which holds whole periods of 5, 910 and 915 MHz
let vout = v(outp)[0,last] - v(outn)[0,last]
let vgate = v(xmix.rf)[0,last]
let ph = 2 * pi * 5e6 * tw
let out5 = 2 * sqrt(mean(vout * cos(ph))^2 + mean(vout * sin(ph))^2)
let ph = 2 * pi * 910e6 * tw
let out910 = 2 * sqrt(mean(vout * cos(ph))^2 + mean(vout * sin(ph))^2)
let ph = 2 * pi * 915e6 * tw
let gate915 = 2 * sqrt(mean(vgate * cos(ph))^2 + mean(vgate * sin(ph))^2)
let gain_db = 20 * log10(out5 / gate915)
let ripple_mv = 1e3 * out910
print isw_ua rl_ohm out_cm_v out_drop_mv gain_db ripple_mv i_mixer_ma i_lo_ma
print sw_v gm_gate_v bleed_gate_v lo_cm_v lo_high_v ibias_mix_v

* GM AND SWITCH CUTOFF
* With the LO at rest both switches carry the Gm's signal current, so at 100 MHz, above the
* coupling corner and far below the SW pole, the drain filter currents give the Gm's gm as the
* switches receive it, about 6 % under the units' sum because of the bleed and SW admittance. The
* resistors' currents are not kept in .ac, so each is its body voltage times the body's
* conductance at the operating point. The switches cut off when the RF current's amplitude passes
* Isw. At the pin, 12.7 dB of LNA gain refers the gate swing to the available source voltage.
set isw_value = $&isw
save v(xmix.xrxp.rb) v(xmix.xrxn.rb) v(dacp) v(dacn) v(xmix.rf) @r.xmix.xrxp.rbody[i] @r.xmix.xrxn.rbody[i]
op
let gxp = @r.xmix.xrxp.rbody[i] / (v(xmix.xrxp.rb) - v(dacp))
let gxn = @r.xmix.xrxn.rbody[i] / (v(xmix.xrxn.rb) - v(dacn))
set gxp_value = $&gxp
set gxn_value = $&gxn
ac lin 1 100e6 100e6
let igm_ac = $gxp_value * (v(xmix.xrxp.rb) - v(dacp)) + $gxn_value * (v(xmix.xrxn.rb) - v(dacn))
let gm_ms = 1e3 * abs(igm_ac / v(xmix.rf))
let cutoff_gate_mv = $isw_value / gm_ms * 1e6
let cutoff_pin_dbm = 10 * log10((1e-3 * cutoff_gate_mv / 10^(12.7 / 20))^2 / 100 / 1e-3)
print gm_ms cutoff_gate_mv cutoff_pin_dbm

* COUPLING TIME CONSTANT
* The high-pass corner from IN to the Gm gate, with the LO at rest
ac dec 50 1e6 1e9
meas ac gate_hf find vm(xmix.rf) at=500e6
let gate_corner = gate_hf / sqrt(2)
meas ac f_corner when vm(xmix.rf)=$&gate_corner
let tau_cc_ns = 1e9 / (2 * pi * f_corner)
print tau_cc_ns

* LOOP GAIN
* Middlebrook's method: the voltage and current loop gains combined into the loop gain
save v(xmix.err) v(xmix.erra) vprobe#branch
alter @vrf[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 1e3 1e10
let loop_v = -v(xmix.erra) / v(xmix.err)
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e3 1e10
let loop_i = i(vprobe) / (1 - i(vprobe))
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac isw_loop_ugf_hz when loop_db=0 fall=1
meas ac isw_loop_phase find loop_phase when loop_db=0 fall=1
meas ac isw_loop_dc_db find loop_db at=1e3
let isw_loop_pm_deg = 180 + isw_loop_phase
print isw_loop_pm_deg
.endc
.end
