model bench: comparator offset from a rising input staircase, and its own noise (.noise estimate)
@INCLUDES@

* SUPPLY
vdd vdd 0 {vdd}

* INPUT
* The BB amp's output stand-in: about 2 kohm a side at its VDD/2 common mode, with the largest
* load specified at BBOUT. The difference steps by 0.1 mV from -1 mV, 20 ns before each strobe.
* The resistors are noiseless, so .noise holds the comparator's own noise alone.
vcm cm 0 {vdd/2}
@STAIRCASE@
rin_p drive_p inp 2k noisy=0
rin_n drive_n inn 2k noisy=0
cload_p inp 0 1p
cload_n inn 0 1p
rload inp inn 100k

* CLOCK
* 25 MHz through 50 ohm, rising at 10 ns + k 40 ns
vclk clk_emf 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_emf clk 50

xcmp inp inn clk decision_p decision_n vdd 0 comparator

* LOADS
xlogic_n_p logic_p decision_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_p logic_p decision_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n_n logic_n decision_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_n logic_n decision_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OWN NOISE
* The clock is low at the operating point, so the static preamplifier is the part that reaches the
* decision. Integrated from 1 MHz to 3 GHz at its output, as the calibration-noise bench does, and
* referred back by its low-frequency gain.
noise v(xcmp.pre_p, xcmp.pre_n) vstep_p dec 20 1meg 3g
let preamp_noise = onoise_total
echo "preamp_noise_v = $&preamp_noise"
alter @vstep_p[acmag] = 1
ac lin 1 1k 1k
let preamp_gain = abs((v(xcmp.pre_p) - v(xcmp.pre_n))/(v(inp) - v(inn)))
echo "preamp_gain = $&preamp_gain"
alter @vstep_p[acmag] = 0

* OFFSET
save v(clk) v(inp) v(inn) v(decision_p) v(decision_n)
tran 50p @STOP@ 0 50p
let input = v(inp) - v(inn)
let decision = v(decision_p) - v(decision_n)
wrdata comparator_staircase.dat v(clk) input decision
.endc
.end
