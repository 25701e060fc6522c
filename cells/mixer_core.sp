.subckt mixer_core RF SW LOP LON XP XN OUTP OUTN REP GB DS KD KS VDD VSS

* TRANSCONDUCTOR
* Five 7/0.18 units at the constant-gm density, about 175 uA and 1.7 mS each at tt. They are drawn
* in one row with the reference's diode and K unit, at the same diffusion lengths.
xgm1 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm2 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm3 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm4 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm5 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* GM BIAS UNITS
xbd DS GB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ reference diode, folded through its own switch pair
xbk1 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ K units, the pair at 2/7 of the diode current
xbk2 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* SWITCH PAIR
xswp XP LOP SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ low SW impedance at 0.44 mA
xswn XN LON SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LOADS
* Four 1.41/5 strips a side, 357 ohm at tt
xlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp3 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp4 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln3 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln4 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4

* LOAD REPLICA
* Three of the load strips in series, 12 RL, for the switched-current loop
xrr1 VDD REP1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr2 REP1 REP2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr3 REP2 REP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4

.ends
