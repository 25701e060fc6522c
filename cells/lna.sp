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

* PIN CURRENT
* L = 2 um and 32 um2 each for matching at 20 uA
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 3.5% narrower than XMB to take back the DIBL of its drain, which sits 0.2 to 0.9 V higher
XNB SENSE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15.4 l=2 ad=4.466 as=4.466 pd=31.38 ps=31.38

* REFERENCE
* The gate bias comes from a copy of XM1 whose drain sits on a copy of XM2 with its gate at VDD,
* so NDR follows ND within 50 mV at every corner.
* two of XM1's 5 um fingers at its density, 0.3 mA, enough area to match it
XR1 NDR VG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two of XM2's fingers at its density, so its VGS is XM2's
XR2 PREF VDD NDR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 15 times XPC. Wide and short, so PREF leaves XR2 0.29 V of drain-source voltage at ss_cold.
XPD PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58
XPC SENSE PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* GATE DRIVE
* SENSE compares a fifteenth of XR1's current with the pin current, and XA turns the error into VG.
* VG has no capacitor of its own. XD and the loop hold it, and a capacitor there would slow its
* recovery from the kick that XM4's gate-drain capacitance gives it when EN falls.
* With no current in XR1, XNB pulls SENSE low and XA lifts VG, so the loop has no zero-current
* state and needs no start-up circuit.
* XPD's density at about 50 uA, so XPC's drain sits at XPD's
XA VG_A SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The testbench breaks the loop across this resistor for its loop-gain probe. It sits in series
* with XA's drain, a current source, so its noise does not reach VG.
XPROBE VG_A VG VSS sky130_fd_pr__res_high_po w=0.69 l=1
* about 1.8 kohm at 50 uA, which with about 0.3 pF at VG keeps that pole well above the loop's
XD VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.3 pF sets the dominant pole, so VG recovers with 1.5 to 2 ns
XCY SENSE VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* About 5.3 kohm. The board's 100 pF DC block charges through it at power-up (0.53 us), and its
* noise current costs about 0.3 dB of NF.
XRB VG G VSS sky130_fd_pr__res_high_po w=0.35 l=5

* STAND-IN SINK
* While the LNA is off, a copy of XM1 at the same gate voltage carries its current through RL, so
* OUT and the mixer's Gm gate stay put when EN toggles. The two cascode gates are complements that
* cross where each cascode passes half its current, so RL's current stays nearly constant.
XM3 OUT VCASB NR VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58  $ as XM2, for the same turn-on
XM4 NR VGF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=200.58 ps=200.58  $ copy of XM1
* The sink's gate is filtered from VG. VG carries the loop's noise at the LO frequency, which
* reached the Gm gate through XM4 while calibrating. The logic turns the LNA off a period before
* the start code, so the 10 ns time constant settles before the first strobe.
XRF VG VGF VSS sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kohm
XCF VGF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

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
