mixer core testbench, 915 MHz tone at the Gm gate against a 910 MHz LO, 5 MHz conversion gain

* INCLUDE
.include ../cells/mixer_core.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcore vdd vdd_core 0

* GM BIAS
* The reference diode at a Gm unit's tt current, a fixed bleed that leaves 0.45 mA to the
* switches, and the replica at the loop's reference current. The K units are grounded.
ibias vdd gb dc 165u
ibleed vdd sw dc 375u
irep rep 0 dc 20u

* STIMULI
xrbias gb rf 0 sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kohm
vrf rf_src 0 dc 0 sin(0 1m 915e6)
xcc rf_src rf sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF

* LO limiter stand-in, 0.3 V a side about 1.39 V behind its 387 ohm loads
vlop lop_src 0 sin(1.39 0.3 910e6 0 0 0)
vlon lon_src 0 sin(1.39 0.3 910e6 0 0 180)
xrlop lop_src lop 0 sky130_fd_pr__res_high_po w=5.73 l=5.63
xrlon lon_src lon 0 sky130_fd_pr__res_high_po w=5.73 l=5.63

* DUT
xcore rf sw lop lon xp xn outp outn rep gb gb 0 0 vdd_core 0 mixer_core

* LOADS
* The mixer's switch drain filter and C1
xc0 xp xn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrxp xp outp 0 sky130_fd_pr__res_high_po w=1.41 l=3.2
xrxn xn outn 0 sky130_fd_pr__res_high_po w=1.41 l=3.2
xc1 outp outn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1p outp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1n outn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.save v(outp) v(outn) v(rf) v(sw) i(vcore)

.control
* 100 ns of settling, then a window of exactly one 5 MHz period
tran 25p 300n 100n 25p
linearize
let last = length(time) - 2
let tw = time[0,last]

* SPECTRA
* One-bin DFTs over the window, which holds whole periods of 5, 910 and 915 MHz
let vout = v(outp)[0,last] - v(outn)[0,last]
let vgate = v(rf)[0,last]
let ph = 2 * pi * 5e6 * tw
let out5 = 2 * sqrt(mean(vout * cos(ph))^2 + mean(vout * sin(ph))^2)
let ph = 2 * pi * 915e6 * tw
let gate915 = 2 * sqrt(mean(vgate * cos(ph))^2 + mean(vgate * sin(ph))^2)
let core_gain_db = 20 * log10(out5 / gate915)

* DC LEVELS
* The core's supply carries the load current and the replica's 20 uA
let out_cm_v = mean(v(outp)[0,last] + v(outn)[0,last]) / 2
let isw_ua = 1e6 * mean(i(vcore)[0,last]) - 20
let sw_v = mean(v(sw)[0,last])
print core_gain_db out_cm_v isw_ua sw_v
.endc
.end
