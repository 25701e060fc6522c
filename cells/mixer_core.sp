.subckt mixer_core RF SW LOP LON OUTP OUTN VDD VSS

* TRANSCONDUCTOR
* Six 7/0.18 units give gm near 9 mS at 0.9 mA. L = 0.18 um has about half the output conductance
* of 0.15 um. Each unit matches the bias diode and the replica in the mixer.
xgm1 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm2 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm3 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm4 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm5 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xgm6 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* SWITCH PAIR
* 18/0.15 near weak inversion at 0.15 mA, for a low impedance at SW and a high SW voltage
xswp OUTP LOP SW VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xswn OUTN LON SW VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LOADS
* Triode PMOS, 407 ohm at tt with the gate at VSS. 12 um2 each keeps the load mismatch near 0.3 %.
xldp OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xldn OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends
