lo_divider testbench, an 1820 MHz LO2 divided by 2 into the I and Q mixers' switch gates
.include ../cells/lo_divider.sp
.include ../cells/mixer.sp

* SCHEDULE
* The steady run starts from the operating point. Each start-up run ramps the supply and the bias
* currents together over t_ramp, the first with the LO2 running throughout, the second with it
* arriving at t_lo.
.param f_lo2=1820e6
.param t_ramp=200n t_lo=400n t_stop_ramp=350n t_stop_lo=550n
.csparam f_lo2={f_lo2}
.csparam t_ramp={t_ramp}
.csparam t_lo={t_lo}
.csparam t_stop_ramp={t_stop_ramp}
.csparam t_stop_lo={t_stop_lo}

* SUPPLY
* One source feeds every block, with a meter on the divider's branch. Each ramp run rewrites the
* flat PWL tables below.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vdiv_meter vdd vdd_div 0

* LO2
* 50 ohm generators, 0.3 V a side in antiphase
vlop lop_src 0 sin(0 0.3 {f_lo2} 0 0 0)
vlon lon_src 0 sin(0 0.3 {f_lo2} 0 0 180)
rlop lop_src lo2_p 50
rlon lon_src lo2_n 50

* DIVIDER
* bias cell stand-in
idiv 0 ibias_div dc 20u pwl(0 20u 1 20u)
xdiv lo2_p lo2_n ip in qp qn ibias_div vdd_div 0 lo_divider

* A 1 uA offset into IP, about 0.7 mV at the output, stands in for the mismatch that moves a real
* divider off its balanced state, which a noiseless simulation would keep.
ioffset 0 ip dc 1u

* RF
* LNA output stand-ins as in the mixer bench, one for each mixer
vrf rf_src 0 dc 1.62 sin(1.62 1m 915e6)
xrsi1 rf_src rf_i 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsi2 rf_src rf_i 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsi3 rf_src rf_i 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsi4 rf_src rf_i 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsq1 rf_src rf_q 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsq2 rf_src rf_q 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsq3 rf_src rf_q 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrsq4 rf_src rf_q 0 sky130_fd_pr__res_high_po w=5.73 l=3

* MIXERS
imix_i 0 ibias_mix_i dc 20u pwl(0 20u 1 20u)
imix_q 0 ibias_mix_q dc 20u pwl(0 20u 1 20u)
xmix_i rf_i ip in dacp_i dacn_i outp_i outn_i ibias_mix_i vdd 0 mixer
xmix_q rf_q qp qn dacp_q dacn_q outp_q outn_q ibias_mix_q vdd 0 mixer

* MIXER LOADS
* offset DAC stand-ins at mid code, about 19 uA a side
idac_i 0 dac_bias_i dc 19u pwl(0 19u 1 19u)
xdacd_i dac_bias_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp_i dacp_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn_i dacn_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
idac_q 0 dac_bias_q dc 19u pwl(0 19u 1 19u)
xdacd_q dac_bias_q dac_bias_q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp_q dacp_q dac_bias_q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn_q dacn_q dac_bias_q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BB amp input stand-ins, 0.1 pF a side
xbbp_i outp_i 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbn_i outn_i 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbp_q outp_q 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbn_q outn_q 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* WIRE LOADS
* Estimates for the routes from the divider to each mixer's switch gates
cwire_ip ip 0 25f
cwire_in in 0 25f
cwire_qp qp 0 25f
cwire_qn qn 0 25f

.save v(vdd) v(ip) v(in) v(qp) v(qn) i(vdiv_meter) v(xmix_i.sw) v(xmix_q.sw)
.save @r.xmix_i.xrxp.rbody[i] @r.xmix_i.xrxn.rbody[i] @r.xmix_q.xrxp.rbody[i] @r.xmix_q.xrxn.rbody[i]

.control
* STEADY RUN
* 300 ns for the mixers' switched-current loops, as in the mixer bench, then a window of exactly
* one 5 MHz period, which holds 182 periods of the 910 MHz outputs
op
let vdd_value = v(vdd)
set vdd_level = $&vdd_value
tran 1p 500n 300n 10p
linearize
let last = length(time) - 2
let tw = time[0,last]
let vi = v(ip)[0,last] - v(in)[0,last]
let vq = v(qp)[0,last] - v(qn)[0,last]

* QUADRATURE
* One-bin DFTs at 910 MHz; the phase of their ratio is Q's lag behind I
let ph = 2 * pi * 910e6 * tw
let zi = mean(vi * cos(ph)) - j(mean(vi * sin(ph)))
let zq = mean(vq * cos(ph)) - j(mean(vq * sin(ph)))
let lag_deg = -cph(zq / zi) * 180 / pi
let quadrature_error_deg = abs(abs(lag_deg) - 90)
let i_amplitude_v = 2 * abs(zi)
let q_amplitude_v = 2 * abs(zq)

* LEVELS
* The swing is single-ended, high to low, on the P side
let i_high_v = maximum(v(ip)[0,last])
let i_cm_v = mean(v(ip)[0,last] + v(in)[0,last]) / 2
let i_swing_v = i_high_v - minimum(v(ip)[0,last])
let q_high_v = maximum(v(qp)[0,last])
let q_cm_v = mean(v(qp)[0,last] + v(qn)[0,last]) / 2
let q_swing_v = q_high_v - minimum(v(qp)[0,last])

* DUTY CYCLE
* the share of the window in which P is above N
let i_duty_pct = 100 * mean(vi gt 0)
let q_duty_pct = 100 * mean(vq gt 0)

* CURRENTS
let i_divider_ma = 1e3 * mean(i(vdiv_meter)[0,last])
let isw_i_ua = 1e6 * mean(abs(@r.xmix_i.xrxp.rbody[i][0,last]) + abs(@r.xmix_i.xrxn.rbody[i][0,last]))
let isw_q_ua = 1e6 * mean(abs(@r.xmix_q.xrxp.rbody[i][0,last]) + abs(@r.xmix_q.xrxn.rbody[i][0,last]))
let sw_i_v = mean(v(xmix_i.sw)[0,last])
let sw_q_v = mean(v(xmix_q.sw)[0,last])
print quadrature_error_deg lag_deg i_amplitude_v q_amplitude_v
print i_high_v i_cm_v i_swing_v q_high_v q_cm_v q_swing_v i_duty_pct q_duty_pct
print i_divider_ma isw_i_ua isw_q_ua sw_i_v sw_q_v

* START-UP WITH THE LO2 RUNNING
* The supply and every bias current ramp from zero together, as from the bias cell
set wr_singlescale
set wr_vecnames
alter @vdd[pwl] = [ 0 0 $&t_ramp $vdd_level ]
alter @idiv[pwl] = [ 0 0 $&t_ramp 20u ]
alter @imix_i[pwl] = [ 0 0 $&t_ramp 20u ]
alter @imix_q[pwl] = [ 0 0 $&t_ramp 20u ]
alter @idac_i[pwl] = [ 0 0 $&t_ramp 19u ]
alter @idac_q[pwl] = [ 0 0 $&t_ramp 19u ]
tran 20p $&t_stop_ramp 0 20p uic
let freq_lo2 = f_lo2 / 1e6 + 0 * time
let ramp_ns = t_ramp * 1e9 + 0 * time
let lo_on_ns = 0 * time
wrdata startup_lo.dat freq_lo2 ramp_ns lo_on_ns v(vdd) v(ip) v(in) v(qp) v(qn)

* START-UP WITHOUT THE LO2
* It self-oscillates until the LO2 arrives at t_lo
alter @vlop[sin] = [ 0 0.3 $&f_lo2 $&t_lo 0 0 ]
alter @vlon[sin] = [ 0 0.3 $&f_lo2 $&t_lo 0 180 ]
tran 20p $&t_stop_lo 0 20p uic
let freq_lo2 = f_lo2 / 1e6 + 0 * time
let ramp_ns = t_ramp * 1e9 + 0 * time
let lo_on_ns = t_lo * 1e9 + 0 * time
wrdata startup_nolo.dat freq_lo2 ramp_ns lo_on_ns v(vdd) v(ip) v(in) v(qp) v(qn)
.endc
.end
