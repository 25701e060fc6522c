lo_divider core testbench, the extracted divider from an 1820 MHz LO2 into two mixers' switch gates, quadrature error at 910 MHz
.include ../cells/lo_divider.sp

* SUPPLY
vdd vdd 0 {vdd}

* LO2
* 50 ohm generators, 0.3 V a side in antiphase
vlop lop_src 0 sin(0 0.3 1820e6 0 0 0)
vlon lon_src 0 sin(0 0.3 1820e6 0 0 180)
rlop lop_src lo2_p 50
rlon lon_src lo2_n 50

* DUT
idiv 0 ibias dc 20u  $ bias cell stand-in
xdiv lo2_p lo2_n ip in qp qn ibias vdd 0 lo_divider

* A 1 uA offset into IP, about 0.7 mV at the output, stands in for the mismatch that moves a real
* divider off its balanced state, which a noiseless simulation would keep.
ioffset 0 ip dc 1u

* SWITCH GATES
* Each output drives one mixer's LO input, which holds a 30 um switch and the 12 and 3 um switches
* of the mixer's Gm reference (low VT, L = 0.15 um). Their sources and drains sit at the levels of
* the lo_divider bench at tt (switch sources 0.82 to 0.86 V, drains XP 1.48, DT 1.23, PG 1.12 V).
vsw sw 0 0.86
vxp xp 0 1.48
vdt dt 0 1.23
vpg pg 0 1.12
xswip xp ip sw 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdsip dt ip sw 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksip pg ip sw 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xswin xp in sw 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdsin dt in sw 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksin pg in sw 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xswqp xp qp sw 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdsqp dt qp sw 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksqp pg qp sw 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xswqn xp qn sw 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdsqn dt qn sw 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksqn pg qn sw 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOADS
* Estimates for the routes from the divider to each mixer's switch gates
cwire_ip ip 0 25f
cwire_in in 0 25f
cwire_qp qp 0 25f
cwire_qn qn 0 25f

.save v(ip) v(in) v(qp) v(qn)

.control
* 100 ns from the operating point, then a window of exactly 91 periods of the 910 MHz outputs
op
tran 1p 200n 100n 10p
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
print quadrature_error_deg lag_deg i_amplitude_v q_amplitude_v
.endc
.end
