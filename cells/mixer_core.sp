.subckt mixer_core RF SW LOP LON XP XN OUTP OUTN REP GB DS KD KS VDD VSS

* TRANSCONDUCTOR
* The Gm units, the reference diode and the K units are one row of 7/0.18 units with the same
* diffusion lengths, because the Gm current density is copied from the diode.
xgm1 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 165 uA and 1.68 mS at tt, five for 8.4 mS
xgm2 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm3 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm4 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm5 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* GM BIAS UNITS
xbd DS GB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ reference diode, one Gm unit at the Gm density
xbk1 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ two units at 24 uA each, a seventh of the diode's density
xbk2 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* SWITCH PAIR
xswp XP LOP SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ low VT and wide, so SW stays 0.68 V or more at ss_cold with 0.45 mA
xswn XN LON SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LOADS
xlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4  $ 1.52 kohm strips, four a side for RL = 380 ohm
xlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp3 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp4 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln3 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln4 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4

* LOAD REPLICA
xrr1 VDD REP1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4  $ three load strips in series, 12 RL
xrr2 REP1 REP2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr3 REP2 REP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4

.ends
