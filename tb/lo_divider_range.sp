lo_divider input range, the divider running free until an LO2 of a given frequency and level arrives
.include ../cells/lo_divider.sp
.include ../cells/mixer.sp

* SCHEDULE
* From the operating point the divider runs free. The LO2 arrives at t_lo, and the last 100 ns of
* the run give the quadrature error once the mixers' switched-current loops have settled.
.param f_lo2=1820e6 lo2_peak=0.6
.param t_lo=150n t_stop=500n
.csparam f_lo2={f_lo2}
.csparam lo2_peak={lo2_peak}
.csparam t_lo={t_lo}
.csparam t_stop={t_stop}

* SUPPLY
vdd vdd 0 dc {vdd}
vdiv_meter vdd vdd_div 0

* LO2
* 50 ohm generators in antiphase, lo2_peak differential, from t_lo
vlop lop_src 0 sin(0 {lo2_peak / 2} {f_lo2} {t_lo} 0 0)
vlon lon_src 0 sin(0 {lo2_peak / 2} {f_lo2} {t_lo} 0 180)
rlop lop_src lo2_p 50
rlon lon_src lo2_n 50

* DIVIDER
* bias cell stand-in
idiv 0 ibias_div dc 20u
xdiv lo2_p lo2_n ip in qp qn ibias_div vdd_div 0 lo_divider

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
imix_i 0 ibias_mix_i dc 20u
imix_q 0 ibias_mix_q dc 20u
xmix_i rf_i ip in dacp_i dacn_i outp_i outn_i ibias_mix_i vdd 0 mixer
xmix_q rf_q qp qn dacp_q dacn_q outp_q outn_q ibias_mix_q vdd 0 mixer

* MIXER LOADS
* offset DAC stand-ins at mid code, about 19 uA a side
idac_i 0 dac_bias_i dc 19u
xdacd_i dac_bias_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp_i dacp_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn_i dacn_i dac_bias_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
idac_q 0 dac_bias_q dc 19u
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

.save v(ip) v(in) v(qp) v(qn)

.control
op
tran 1p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
let freq_lo2 = f_lo2 / 1e6 + 0 * time
let lo2_peak_v = lo2_peak + 0 * time
let lo_on_ns = t_lo * 1e9 + 0 * time
wrdata range.dat freq_lo2 lo2_peak_v lo_on_ns v(ip) v(in) v(qp) v(qn)
.endc
.end
