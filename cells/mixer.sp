.include mixer_core.sp

.subckt mixer IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS

* INPUT COUPLING
xcc IN RF sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrb GB RF VSS sky130_fd_pr__res_high_po w=0.69 l=11.4

* GM BIAS REFERENCE
* Constant-gm reference against the load's poly. Its diode and K unit are drawn in the core's Gm
* row, and the diode's gate biases the Gm units through xrb. Each of the two sits under its own
* small switch pair at the core switches' density, so its drain follows SW as the Gm units' do.
xpm DT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrk KS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9
xdsp DT LOP DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdsn DT LON DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksp PG LOP KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xksn PG LON KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The diode's gate sits 0.4 V under DT, which keeps its switch pair out of triode at the LO peaks.
* The shift current is a fixed share of the K current, so the mirror ratio holds at every corner.
xps SH PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnsd SH SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnls GB SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrls DT GB VSS sky130_fd_pr__res_high_po w=0.35 l=14.5

* START-UP
xsu1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 SU GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHED-CURRENT LOOP
xna IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr REP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr REP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode sense
xrsp DACP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrsn DACN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcs CMS VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* level shift
xfc VDD CMS FC VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfr VDD REP FR VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnfc FC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfr FR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
xap OD FC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xan ERRA FR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp OD OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlm ERRA OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The testbench breaks the loop across this resistor for its loop-gain probe
xprobe ERRA ERR VSS sky130_fd_pr__res_high_po w=0.69 l=1
xcd ERR VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* bleed gate filter and bleed
xrf ERR PBLEED VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcf PBLEED VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbl1 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl2 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl3 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl4 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CORE
xcore RF SW LOP LON XP XN DACP DACN REP GB DS KD KS VDD VSS mixer_core

* SWITCH DRAIN FILTER
xc0 XP XN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrxp XP DACP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xrxn XN DACN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* OUTPUT FILTER
xc1 DACP DACN sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1p DACP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1n DACN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xr2p DACP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xr2n DACN OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xc2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
