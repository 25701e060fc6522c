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

.save v(vdd_mix) v(outp) v(outn) v(dacp) v(dacn) v(xmix.rf) v(xmix.sw) v(xmix.swrep) v(xmix.swbias)
.save v(lo_p) v(lo_n) v(ibias_mix) v(ibias_lo)
.save i(vmix) i(vlo)
.save @m.xmix.xprep.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmix.xpref.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmix.xpgm.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmix.xbl1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmix.xbl2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmix.xbl3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmix.xbl4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmix.xbl5.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdacp.msky130_fd_pr__nfet_01v8[id] @m.xdacn.msky130_fd_pr__nfet_01v8[id]

.control
* 200 ns of settling, then a window of exactly one 5 MHz period
tran 25p 400n 200n 25p
linearize
let last = length(time) - 2
let tw = time[0,last]

* CURRENTS
* Bleed, replica and bias branches from their devices, the core loads from the supply current less those
let isupply = -i(vmix)[0,last]
let ireplica = abs(@m.xmix.xprep.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibias = abs(@m.xmix.xpref.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibias = ibias + abs(@m.xmix.xpgm.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibleed = abs(@m.xmix.xbl1.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibleed = ibleed + abs(@m.xmix.xbl2.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibleed = ibleed + abs(@m.xmix.xbl3.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibleed = ibleed + abs(@m.xmix.xbl4.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let ibleed = ibleed + abs(@m.xmix.xbl5.msky130_fd_pr__pfet_01v8_lvt[id][0,last])
let idac = abs(@m.xdacp.msky130_fd_pr__nfet_01v8[id][0,last])
let idac = idac + abs(@m.xdacn.msky130_fd_pr__nfet_01v8[id][0,last])
let iload = mean(isupply) - mean(ireplica) - mean(ibias) - mean(ibleed)
let isw_ua = 1e6 * (iload - mean(idac))
let ibleed_ma = 1e3 * mean(ibleed)
let igm_ma = ibleed_ma + 1e-3 * isw_ua
* The mixer VDD current includes the 38 uA that the DAC stand-in draws through the loads
let i_mixer_ma = 1e3 * mean(isupply)
let i_lo_ma = -1e3 * mean(i(vlo)[0,last])

* DC LEVELS
let vdacp = mean(v(dacp)[0,last])
let vdacn = mean(v(dacn)[0,last])
let out_cm_v = (vdacp + vdacn) / 2
let rl_ohm = (2 * mean(v(vdd_mix)[0,last]) - vdacp - vdacn) / iload
let sw_v = mean(v(xmix.sw)[0,last])
let sw_replica_v = mean(v(xmix.swrep)[0,last])
let sw_bias_v = mean(v(xmix.swbias)[0,last])
let ibias_mix_v = mean(v(ibias_mix)[0,last])
let ibias_lo_v = mean(v(ibias_lo)[0,last])
let lo_cm_v = mean(v(lo_p)[0,last] + v(lo_n)[0,last]) / 2
let lo_high_v = maximum(v(lo_p)[0,last])
let lo_low_v = minimum(v(lo_p)[0,last])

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
print isw_ua igm_ma ibleed_ma rl_ohm out_cm_v sw_v gain_db ripple_mv i_mixer_ma i_lo_ma
print sw_replica_v sw_bias_v lo_cm_v lo_high_v lo_low_v ibias_mix_v ibias_lo_v

* COUPLING TIME CONSTANT
* The high-pass corner from IN to the Gm gate, with the LO at rest
ac dec 50 1e6 1e9
meas ac gate_hf find vm(xmix.rf) at=500e6
let gate_corner = gate_hf / sqrt(2)
meas ac f_corner when vm(xmix.rf)=$&gate_corner
let tau_cc_ns = 1e9 / (2 * pi * f_corner)
print tau_cc_ns
.endc
.end
