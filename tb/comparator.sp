comparator offset from a rising input staircase, behind a stand-in of the BB amp's output
.include ../cells/comparator.sp

* SUPPLY
vdd vdd 0 {vdd}

* INPUT
* The BB amp's output stand-in: its load resistance a side at its common mode, with the largest
* load specified at BBOUT. The difference rises by 0.1 mV a strobe from -4 mV, moving in 100 ps
* 20 ns before each strobe, so it holds 81 levels.
.param cm_level={vdd/2} r_out=2.3k
vcm cm 0 {cm_level}
bstair stair 0 v = 0.1m * (floor((time + 10n) / 40n) - 1 + min(((time + 10n) - 40n * floor((time + 10n) / 40n)) / 100p, 1)) - 4m
bdrive_p drive_p cm v = v(stair) / 2
bdrive_n drive_n cm v = -v(stair) / 2
rin_p drive_p inp {r_out}
rin_n drive_n inn {r_out}
cload_p inp 0 1p
cload_n inn 0 1p
rload inp inn 100k

* CLOCK
* 25 MHz through 50 ohm, rising at 10 ns + k 40 ns
vclk clk_emf 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_emf clk 50

xcmp inp inn clk decision_p decision_n vdd 0 comparator

* LOADS
* A logic input on each decision
xlogic_n_p logic_p decision_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_p logic_p decision_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n_n logic_n decision_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_n logic_n decision_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 50p 3250n 0 50p
.control
save v(clk) v(inp) v(inn) v(decision_p) v(decision_n)
run
let input = v(inp) - v(inn)
let decision = v(decision_p) - v(decision_n)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat v(clk) input decision
.endc
.end
