.subckt lo_limiter INP INN OUTP OUTN IBIAS VDD VSS

* INPUT COUPLING
* 0.53 pF against about 30 fF of gate; 10 kohm puts the high-pass corner near 30 MHz
xcip INP GP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcin INN GN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrbp GP CM VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbn GN CM VSS sky130_fd_pr__res_high_po w=0.69 l=20

* TAIL
* Long devices hold the 69:1 ratio within a few percent across corners, 1.5 mA
xdio IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=138 l=1 ad=40.02 as=40.02 pd=276.58 ps=276.58

* PAIR
* 30/0.15 steers the whole tail with about 0.3 V across its gates
xinp OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LOADS
* 80 ohm shared puts the high level near 1.69 V and 387 ohm a side swings 0.6 V below it, so the
* common mode is near 1.4 V. The high level sets SW, which must stay below the replica PMOS diode.
xrcm VDD TOP sky130_fd_pr__res_generic_po w=5 l=8.3
xrlp TOP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5.63
xrln TOP OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.63

* COMMON-MODE SENSE
* The pair gates sit at the output common mode, which leaves the tail about 0.5 V at tt
xrcp OUTP CM VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrcn OUTN CM VSS sky130_fd_pr__res_high_po w=0.35 l=19

.ends
