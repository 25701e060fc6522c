lo_divider testbench, an 1820 MHz LO2 divided by 2 into the I and Q mixers' switch gates
.include ../cells/lo_divider.sp
.include ../cells/mixer.sp

* SCHEDULE
* The steady run starts from the operating point. Each start-up run ramps the supply and the bias
* currents together over t_ramp, the first with the LO2 running throughout, the second with it
* arriving at t_lo. The mismatch row sets startup=0 and runs the steady run alone.
.param f_lo2=1820e6 lo2_peak=0.6 startup=1
.param t_ramp=200n t_lo=400n t_stop_ramp=350n t_stop_lo=550n
.csparam f_lo2={f_lo2}
.csparam startup={startup}
.csparam lo2_side={lo2_peak / 2}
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
* 50 ohm generators in antiphase, lo2_peak differential
vlop lop_src 0 sin(0 {lo2_peak / 2} {f_lo2} 0 0 0)
vlon lon_src 0 sin(0 {lo2_peak / 2} {f_lo2} 0 0 180)
rlop lop_src lo2_p 50
rlon lon_src lo2_n 50

* DIVIDER
* bias cell stand-in
idiv 0 ibias_div dc 20u pwl(0 20u 1 20u)
xdiv lo2_p lo2_n ip in qp qn ibias_div vdd_div 0 lo_divider
* No offset current breaks the latches' symmetry: they leave their balanced state unaided at every corner.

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
* 300 ns for the mixers' switched-current loops, as in the mixer bench, then 200 ns that the post
* script reads in whole output periods
op
let vdd_value = v(vdd)
set vdd_level = $&vdd_value
tran 1p 500n 300n 10p
set wr_singlescale
set wr_vecnames
let freq_lo2 = f_lo2 / 1e6 + 0 * time
let startup_runs = startup + 0 * time
let isw_i = abs(@r.xmix_i.xrxp.rbody[i]) + abs(@r.xmix_i.xrxn.rbody[i])
let isw_q = abs(@r.xmix_q.xrxp.rbody[i]) + abs(@r.xmix_q.xrxn.rbody[i])
let i_divider = i(vdiv_meter)
let sw_i = v(xmix_i.sw)
let sw_q = v(xmix_q.sw)
wrdata steady.dat freq_lo2 startup_runs v(ip) v(in) v(qp) v(qn) i_divider isw_i isw_q sw_i sw_q

if startup > 0

* START-UP WITH THE LO2 RUNNING
* The supply and every bias current ramp from zero together, as from the bias cell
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
alter @vlop[sin] = [ 0 $&lo2_side $&f_lo2 $&t_lo 0 0 ]
alter @vlon[sin] = [ 0 $&lo2_side $&f_lo2 $&t_lo 0 180 ]
tran 20p $&t_stop_lo 0 20p uic
let freq_lo2 = f_lo2 / 1e6 + 0 * time
let ramp_ns = t_ramp * 1e9 + 0 * time
let lo_on_ns = t_lo * 1e9 + 0 * time
wrdata startup_nolo.dat freq_lo2 ramp_ns lo_on_ns v(vdd) v(ip) v(in) v(qp) v(qn)

end
.endc
.end
