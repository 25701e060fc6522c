.subckt logic_buf A Y VDD VSS
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum input load
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fanout of four, drives a pin or a 0.5 pF net
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends
