.subckt bbamp INP INN OUTP OUTN IBIAS VDD VSS

* BIAS
xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 20 uA pin current, 5 uA/um
xbias_top vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA for the top source reference
xbias_casc vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA for the cascode gate
xbias_cmfb cmfb_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA CMFB tail

* TOP SOURCE REFERENCE
* Cascoded, so its drain sits at the fold voltage like the main sources
xtop_ref top_ref_drain vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one eighteenth of a top source
xtop_ref_casc vbp vcp top_ref_drain VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one quarter of a cascode

* CASCODE GATE
* One resistor drop below the cascode's own VSG, which puts the fold nodes 20 uA x 15 kohm below VDD.
* The cascodes are low-VT so that this gate stays well above the NMOS sink's VDSAT at -40 C and 1.7 V.
xfold_drop VDD fold_ref VSS sky130_fd_pr__res_high_po w=0.69 l=30.7  $ 15 kohm
xcasc_diode fold_ref vcp vcp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode current density at 20 uA

* INPUT PAIR
* INP drives the fold node of OUTN, so the gain from INP to OUTP is positive
xin_p fold_n INP tail VSS sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58  $ gm 5.5 mS at 280 uA, near weak inversion
xin_n fold_p INN tail VSS sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58  $ gm 5.5 mS at 280 uA, near weak inversion
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=1 nf=28 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ 28 x 20 uA

* FOLD AND CASCODES
xtop_p fold_p vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58  $ 360 uA at 0.3 V VSD, VDSAT near 0.17 V
xtop_n fold_n vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58  $ 360 uA at 0.3 V VSD, VDSAT near 0.17 V
xcasc_p OUTP vcp fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 80 uA at 1 uA/um, fold pole above 300 MHz
xcasc_n OUTN vcp fold_n VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 80 uA at 1 uA/um, fold pole above 300 MHz

* LOAD
* Two 2.4 kohm halves give gain 10 and put the output pole near 58 MHz with the comparator and 1 pF
xload_p OUTP mid VSS sky130_fd_pr__res_high_po w=2.85 l=17
xload_n OUTN mid VSS sky130_fd_pr__res_high_po w=2.85 l=17

* OUTPUT SINKS
* Each is a fixed 32 uA from the bias and about 40 uA steered by the CMFB. Only the second part
* is in the CM loop, which halves its gain-bandwidth and leaves the loop near 68 degrees of margin.
xsink_fixed_p OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.5 x 20 uA
xsink_fixed_n OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.5 x 20 uA
xsink_p OUTP cm_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA, short L keeps the CM pole at its gate high
xsink_n OUTN cm_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA, short L keeps the CM pole at its gate high

* CMFB
* The reference is 11/18 of VDD from 18 matched 10 kohm poly units (1.1 V at 1.8 V, 10 uA). It follows
* the supply, so the PMOS stack above the outputs keeps its share of the headroom at 1.7 V.
xref_top1 VDD ref_1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top2 ref_1 ref_2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top3 ref_2 ref_3 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top4 ref_3 ref_4 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top5 ref_4 ref_5 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top6 ref_5 ref_6 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_top7 ref_6 vref VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot1 vref ref_8 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot2 ref_8 ref_9 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot3 ref_9 ref_10 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot4 ref_10 ref_11 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot5 ref_11 ref_12 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot6 ref_12 ref_13 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot7 ref_13 ref_14 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot8 ref_14 ref_15 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot9 ref_15 ref_16 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot10 ref_16 ref_17 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xref_bot11 ref_17 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20

* The testbench opens the CM loop across this resistor for its loop-gain probe
xprobe mid cm_sense VSS sky130_fd_pr__res_high_po w=0.69 l=1  $ 1 kohm, nothing next to the gate it feeds

xcm_sense cm_drain cm_sense cmfb_tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 20 uA in weak inversion
xcm_ref ref_drain vref cmfb_tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches the sense device
xcm_load cm_drain cm_drain VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low VSG leaves the sense device in saturation at 1.7 V
xcm_ref_load ref_drain ref_drain VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ equal drain voltage on both sides
xcm_mirror cm_gate cm_drain VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1
xcm_diode cm_gate cm_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of a steered sink

.ends
