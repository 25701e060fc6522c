.subckt lna G S OUT EN IBIAS VDD VSS

* INPUT DEVICE AND CASCODE
* 100 um at 3 mA gives gm near 29 mS, so Ls near 2 nH sets the 50 ohm real part
XM1 ND G S VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58
* same size as XM1, so the cascode source pole stays far above 915 MHz
XM2 OUT VCAS ND VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58
* 0.81 pF across the gate brings Lg down to about 25 nH
XCEX G S sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* LOAD
* four 243 ohm strips in parallel, about 61 ohm, set the gain near 12 dB and drop only 0.18 V
XRL1 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=3
XRL2 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=3
XRL3 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=3
XRL4 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=3

* GATE BIAS
* one 1 um finger against XM1's 100 um; the ratio is centred between ss_cold and ff_hot,
* so typical runs near 2.9 mA
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.8 pF grounds the mirror node at RF
XCB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* about 21 kohm, so its noise current costs about 0.1 dB of NF
XRB IBIAS G VSS sky130_fd_pr__res_high_po w=0.35 l=20

* STAND-IN SINK
* While the LNA is off, a copy of XM1 at the same gate voltage carries its current through RL, so
* OUT and the mixer's Gm gate stay put when EN toggles. The two cascode gates are complements that
* cross where each cascode passes half its current, so RL's current stays nearly constant.
XM3 OUT VCASB NR VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58  $ as XM2, for the same turn-on
XM4 NR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58  $ copy of XM1

* ENABLE
* VCAS and VCASB are complements with matched drivers and capacitors, so they cross once, briefly.
XI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 um NMOS and 40 um PMOS move 1.2 pF in under 1 ns
XI2N VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XI2P VCAS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XI3N VCASB EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XI3P VCASB EN VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1.2 pF holds the signal cascode's gate near RF ground; its twin matches the other edge
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCCB VCASB VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends
