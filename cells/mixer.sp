.include mixer_core.sp

.subckt mixer IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS

* INPUT COUPLING
xcc IN RF sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.46 pF, coupling time constant 3.3 ns at tt
xrb GB RF VSS sky130_fd_pr__res_high_po w=0.69 l=11.4  $ 5.9 kohm, its noise current stays under the Gm's

* GM BIAS REFERENCE
* A constant-gm reference against the load's poly, so gm RL is a ratio of like parts. Its diode and
* K units are drawn in the core's Gm row, and the diode's gate biases the Gm units through xrb.
* Each sits under its own small switch pair at the core switches' density, so its drain follows SW
* as the Gm units' drains do.
xpm DT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58  $ four times xpd, 189 uA at tt, L = 2 um for the ratio
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ K branch, 48 uA at tt
xrk KS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9  $ 2.35 kohm sets 1.68 mS a unit at tt
xdsp DT LOP DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ diode current at the core switches' density
xdsn DT LON DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksp PG LOP KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ K current at the same density
xksn PG LON KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The diode's gate sits 0.37 V under DT, which keeps its switch pair out of triode at the LO
* peaks. The shift current is half the K current, so the diode's share of xpm holds at every corner.
xps SH PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ half of xpd, 24 uA
xnsd SH SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turns the shift current around
xnls GB SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrls DT GB VSS sky130_fd_pr__res_high_po w=0.35 l=14.5  $ 15.4 kohm

* START-UP
* Until GB nears its working level, SU stays high and xsu3 draws about 10 uA from PG. The start-up
* must pull PG gently, because a hard pull turns on the shift sink, which holds GB low.
xsu1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.4 uA pull-up
xsu2 SU GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outweighs xsu1 only near the working GB
xsu3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull on PG

* SWITCHED-CURRENT LOOP
* The loop holds the load drop at the drop of a 12 RL replica carrying a copy of IBIAS, so
* Isw = 2 (12 Iref - Idac) a side's worth, 0.45 mA at tt.
xna IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pin diode, 32 um2 for the replica copy's matching
xnr REP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica current, 20.5 uA at tt
xcr REP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.21 pF

* common-mode sense
xrsp DACP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19  $ 21 kohm, 42 kohm across the loads costs 0.15 dB of gain
xrsn DACN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcs CMS VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.52 pF, 29 MHz with the sense resistors

* level shift
xfc VDD CMS FC VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 0.78 V down so the pair fits at ss_cold, 64 um2 for offset
xfr VDD REP FR VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnfc FC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 9.4 uA
xnfr FR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
xap OD FC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ low VT leaves the tail 0.22 V at ss_cold, 128 um2 for offset
xan ERRA FR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 19.6 uA tail
xlp OD OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the bleed's W/L density, so a balanced output sits near the bleed gate
xlm ERRA OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The testbench breaks the loop across this resistor for its loop-gain probe
xprobe ERRA ERR VSS sky130_fd_pr__res_high_po w=0.69 l=1
xcd ERR VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 1.58 pF dominant pole, 3.7 MHz crossover at tt

* bleed gate filter and bleed
* The filter keeps the amplifier's noise at the LO frequency off the bleed gate, because the
* switches fold what reaches SW there into the calibration path.
xrf ERR PBLEED VSS sky130_fd_pr__res_high_po w=0.35 l=19  $ 21 kohm
xcf PBLEED VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.52 pF, 15 MHz, 36 dB down at 910 MHz
xbl1 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.38 mA at tt, 0.1 to 0.7 mA over the corners
xbl2 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl3 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl4 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CORE
xcore RF SW LOP LON XP XN DACP DACN REP GB DS KD KS VDD VSS mixer_core

* SWITCH DRAIN FILTER
* One more pole for the LO ripple, which the DAC's step does not pass. The resistors sit in series
* with the switches' current-source outputs, so their noise does not reach the outputs.
xc0 XP XN sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.89 pF across, 1.8 pF a side with xrx for 88 MHz
xrxp XP DACP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2  $ 1.01 kohm, 0.23 V drop at tt
xrxn XN DACN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* OUTPUT FILTER
xc1 DACP DACN sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.94 pF across, 4.3 pF a side with xc1p for 98 MHz against RL
xc1p DACP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF
xc1n DACN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xr2p DACP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.7  $ 333 ohm, low for its noise at the BB input
xr2n DACN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xc2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4  $ 1.76 pF across, about 4.4 pF a side with xc2p and the BB input, near 110 MHz
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3  $ 0.61 pF
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.ends
