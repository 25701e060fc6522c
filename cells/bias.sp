.subckt bias IBIAS I_LNA I_MIX I_LO I_BB I_DAC VDD VSS

* PIN DIODE
* lvt and W/L 40 hold the pin near 0.5 V, so the 1 Mohm reference shunt takes only about 0.5 uA
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* REFERENCE COPY
* 2.5% wider than XN0 to return the current the reference shunt takes at the pin
XN1 Y1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=41 l=1 ad=11.89 as=11.89 pd=82.58 ps=82.58
* holds Y1 at the pin voltage, so XN1 copies XN0 with no drain-voltage error
XNC1 VP VNC Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CASCODE BIASES
* No start-up circuit is needed. Every branch is fed forward from the pin current and no loop
* closes, so there is no zero-current state.
* half-size copies, 10 uA each, accuracy not critical
XN2 VPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN3 Z Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* same density as XNC1, so VNC sits one cascode VGS above a pin-diode VGS
XND VNC VNC Z VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 2 at 10 uA sets VPC for 0.2 to 0.3 V across each PMOS mirror device
XB VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS VNC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS MIRROR
* lvt keeps VP high enough for XNC1 at 1.7 V. W/L 20 keeps VDSAT low, so a mirror device and its
* L=1 cascode need under 0.5 V and the outputs reach 1.2 V at 1.7 V.
XP0 X0 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC0 VP VPC X0 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUT COPIES
* each a full copy of XP0 and XC0, 20 uA
XP1 X1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC1 I_LNA VPC X1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 X2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2 I_MIX VPC X2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP3 X3 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC3 I_LO VPC X3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP4 X4 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC4 I_BB VPC X4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP5 X5 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC5 I_DAC VPC X5 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends
