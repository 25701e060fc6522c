.subckt dac_ref IBIAS OUT VDD VSS

* BIAS
xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 20 uA pin current
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA for the amplifier

* VOLTAGE REFERENCE
* Half the supply from two equal poly units, 9 uA
xdiv_top VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=95  $ 100 kohm
xdiv_bot vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=95  $ 100 kohm
xdiv_cap vref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, 10 ns against 50 kohm

* AMPLIFIER
* lvt inputs leave the tail 0.4 V or more at half the supply at ss_cold
xin_sense sense_drain node_x tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
xin_ref amp_out vref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
xload_sense sense_drain sense_drain VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ref amp_out sense_drain VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The testbench opens the loop across this resistor for its loop-gain probe
xprobe amp_out pass_gate VSS sky130_fd_pr__res_high_po w=0.69 l=1  $ 1 kohm
xcomp pass_gate VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, the loop's dominant pole

* CONVERTER
* The unit current is half the supply over a poly resistor of the mixer loads' type, so the DAC step
* at BBOUT, unit current times load times BB gain, holds while the poly moves over the corners.
xpass node_x pass_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20 uA at tt
xconv1 node_x r1 VSS sky130_fd_pr__res_high_po w=1.41 l=92  $ 22 kohm
xconv2 r1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=92  $ 22 kohm

* COPIES
xcopy1 OUT pass_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two copies of the pass device, 40 uA at tt
xcopy2 OUT pass_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends
