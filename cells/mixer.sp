.include mixer_core.sp

.subckt mixer IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS

* INPUT COUPLING
* 0.46 pF; with the 5.9 kohm resistor and the Gm bias diode behind it the time constant is 3.7 ns
* at tt and 4.5 ns at ss_cold
xcc IN RF sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrb GBIAS RF VSS sky130_fd_pr__res_high_po w=0.69 l=11.4

* GM BIAS
* IBIAS is turned around into a PMOS reference and scaled up to 0.17 mA. A diode made from one Gm
* unit then sets the Gm gate. A narrow diode at 20 uA tracks the 7/0.18 units poorly across corners.
xna IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 2 um holds the ratio while the drain moves with GREF
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpgm GREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* The diode is folded through its own switch pair so that its drain sits at the SW voltage like the
* core. 15 kohm at 20 uA lifts the switch drains 0.3 V above the gate, which keeps the pair out of
* triode at ff_hot.
xrls GREF GBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
xnls GBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsp GREF LOP SWBIAS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xdsn GREF LON SWBIAS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xdio SWBIAS GBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58

* REPLICA AND BLEED
* One Gm unit behind one switch pair, both as in the core, so its drain follows SW and it carries
* a sixth of the Gm current
xrgm SWREP GBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrsp PREP LOP SWREP VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xrsn PREP LON SWREP VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LVT so the diode sits above SW and leaves drain voltage for the replica switches. 2 % wider than
* a bleed unit, which trims the switched current to 0.15 mA at tt.
xprep PREP PREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.3 l=0.5 ad=4.727 as=4.727 pd=33.18 ps=33.18

* 20 kohm and 0.53 pF keep the replica's LO ripple off the bleed gate
xrf PREP PBLEED VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcf PBLEED VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Five units against the replica's one leave a switched current of one unit, 0.15 mA
xbl1 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbl2 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbl3 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbl4 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbl5 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CORE
xcore RF SW LOP LON DACP DACN VDD VSS mixer_core

* OUTPUT FILTER
* C1 is 2.8 pF across the outputs plus 0.4 pF to ground, 6 pF a side against RL for about 65 MHz.
* A quarter under the first cut, so bb_settle holds at ss_cold; the LO ripple at the comparator
* stays under 0.3 mV peak.
xc1a DACP DACN sky130_fd_pr__cap_mim_m3_1 w=26 l=27
xc1b DACP DACN sky130_fd_pr__cap_mim_m3_1 w=26 l=27
xc1p DACP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1n DACN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* R2 is 1 kohm to keep its kT/C low. C2 is 1.06 pF across plus 0.18 pF to ground, about 2.9 pF a
* side with the BB amp input, for about 55 MHz.
xr2p DACP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xr2n DACN OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xc2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=9

.ends
