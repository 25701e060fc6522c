.subckt bbamp INP INN OUTP OUTN IBIAS VDD VSS

* BIAS
xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 20 uA pin current, 5 uA/um
xbias_casc vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA for the cascode gate
xbias_cmfb cmfb_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA CMFB tail
xbias_pref vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA into the PMOS reference

* DRIVE SINK REFERENCE
* The drive sinks' noise reaches the input like a signal current at the fold, so they run at
* 10 uA behind 30 kohm of poly each, and their gate comes from a replica with the same degeneration.
xpref_diode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xdrive_ref_source vdn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies 10 uA into the replica
xdrive_ref vdn vdn dref_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same device as a drive sink
xdrive_ref_deg1 dref_1 dref_2 VSS sky130_fd_pr__res_high_po w=0.69 l=30.9  $ 15 kohm
xdrive_ref_deg2 dref_2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30.9  $ 15 kohm

* CASCODE GATE
* Eight fold-top units carry 10 uA, so the fold tops sit at the same 0.41 V drop with eight times
* the current, whatever the poly's corner.
xfold_drop1 VDD fold_ref_1 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop2 fold_ref_1 fold_ref_2 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop3 fold_ref_2 fold_ref_3 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop4 fold_ref_3 fold_ref_4 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop5 fold_ref_4 fold_ref_5 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop6 fold_ref_5 fold_ref_6 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop7 fold_ref_6 fold_ref_7 VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xfold_drop8 fold_ref_7 fold_ref VSS sky130_fd_pr__res_high_po w=1.41 l=21.9
xcasc_diode vcp vcp fold_ref VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ cascode density, 0.33 uA/um

* INPUT PAIR
* Each input device is held at a constant current by a loop through its fold, cascode and feedback
* device, so its source follows the gate and the degeneration resistor carries vin/(n Rs). The
* feedback current is copied 20:18 to the output, and the gain is 20/18 x RL/Rs x 1/n with n = 1.15
* from the body effect, which moves by 0.2 % over the corners. The sense resistors, the
* output devices, the loop's finite gain and the specified 100 kohm load take the remaining 9 %.
* Rs is two load units in parallel because one unit's noise set the channel's noise figure at
* ff_hot, so the feedback device has twice the fingers to keep the ratio.
xin_p fold_p INP src_p VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=500.58 ps=500.58  $ 68 uA deep in weak inversion, gm 1.64 mS for its noise
xin_n fold_n INN src_n VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=500.58 ps=500.58  $ 68 uA deep in weak inversion, gm 1.64 mS for its noise
xdegen_p src_p tail VSS sky130_fd_pr__res_high_po w=2.85 l=4.88  $ 700 ohm, one load unit
xdegen_p2 src_p tail VSS sky130_fd_pr__res_high_po w=2.85 l=4.88  $ 350 ohm with xdegen_p
xdegen_n src_n tail VSS sky130_fd_pr__res_high_po w=2.85 l=4.88  $ 700 ohm, one load unit
xdegen_n2 src_n tail VSS sky130_fd_pr__res_high_po w=2.85 l=4.88  $ 350 ohm with xdegen_n
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 522 uA, input device plus feedback current of both sides

* The common-mode part of each loop sees the tail's high impedance in place of Rs, which left it
* 36 deg of margin at ss_cold with one unit of Rs. 32 pF makes the tail look like the differential
* loop's ground near crossover, 47 deg at ss_cold with the halved Rs.
xtail_cap tail VSS sky130_fd_pr__cap_mim_m3_1 w=126 l=126  $ 32 pF

* FOLD
* A poly top is quieter than a PMOS source at the 0.41 V available above the fold node.
xtop_p VDD fold_p VSS sky130_fd_pr__res_high_po w=1.41 l=21.9  $ 5.3 kohm, 78 uA
xtop_n VDD fold_n VSS sky130_fd_pr__res_high_po w=1.41 l=21.9  $ 5.3 kohm, 78 uA
xcasc_p drive_p vcp fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 10 uA; low VT holds its gate at 0.54 V at ss_cold, and the width its VDSAT at 0.11 V at ff_hot, where the drive node swings up near it
xcasc_n drive_n vcp fold_n VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 10 uA; low VT holds its gate at 0.54 V at ss_cold, and the width its VDSAT at 0.11 V at ff_hot, where the drive node swings up near it
xdrive_sink_p drive_p vdn drive_deg_p VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xdrive_sink_n drive_n vdn drive_deg_n VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xdrive_deg_p1 drive_deg_p drive_deg_p1 VSS sky130_fd_pr__res_high_po w=0.69 l=30.9
xdrive_deg_p2 drive_deg_p1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30.9
xdrive_deg_n1 drive_deg_n drive_deg_n1 VSS sky130_fd_pr__res_high_po w=0.69 l=30.9
xdrive_deg_n2 drive_deg_n1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30.9

* FEEDBACK AND OUTPUT DEVICES
* Eighteen and twenty fingers of one 1.225/0.75 device. Low VT and a VSG of 0.92 V at tt keep the
* drive sink 0.14 V out of triode at ss_cold and the cascode 0.28 V at ff_hot.
xfeed_p feed_p drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.05 l=0.75 nf=18 ad=6.4 as=6.4 pd=44.68 ps=44.68  $ 208 uA, gm 0.92 mS
xfeed_n feed_n drive_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.05 l=0.75 nf=18 ad=6.4 as=6.4 pd=44.68 ps=44.68  $ 208 uA, gm 0.92 mS
* The testbench opens the degeneration loops across these resistors for their loop-gain probe
xloop_probe_p feed_p src_p sky130_fd_pr__res_generic_po w=2 l=0.5  $ 12 ohm, 1 mV at the feedback current
xloop_probe_n feed_n src_n sky130_fd_pr__res_generic_po w=2 l=0.5  $ 12 ohm, 1 mV at the feedback current
xout_p OUTP drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24.5 l=0.75 nf=20 ad=7.11 as=7.11 pd=49.58 ps=49.58  $ 236 uA, leaves about 70 uA at 0.35 V peak a side
xout_n OUTN drive_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24.5 l=0.75 nf=20 ad=7.11 as=7.11 pd=49.58 ps=49.58  $ 236 uA, leaves about 70 uA at 0.35 V peak a side

* LOAD
* Three degeneration units a side, 2.1 kohm, which puts the -3 dB point near 48 MHz with 1 pF and
* the comparator. The load carries the output current to a common return whose sinks, being
* common mode, add no differential noise.
xload_p1 OUTP load_p1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
xload_p2 load_p1 load_p2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
xload_p3 load_p2 return VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
xload_n1 OUTN load_n1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
xload_n2 load_n1 load_n2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
xload_n3 load_n2 return VSS sky130_fd_pr__res_high_po w=2.85 l=4.88

* RETURN SINKS
* Only the steered part is in the CM loop, as in release 3, which keeps its margin above 55 deg.
xreturn_fixed return IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=103 l=2 nf=8 ad=29.87 as=29.87 pd=206.58 ps=206.58  $ 345 uA, L = 2 for output resistance
xreturn_steered return cm_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 76 uA, six CMFB diodes

* CMFB
* The reference is VDD/2 from ten matched 20 kohm units, so the output swings symmetrically
* at any supply.
xsense_p OUTP mid VSS sky130_fd_pr__res_high_po w=0.69 l=210.9  $ 100 kohm, 2 % of the load
xsense_n OUTN mid VSS sky130_fd_pr__res_high_po w=0.69 l=210.9  $ 100 kohm, 2 % of the load
xref_top1 VDD ref_1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_top2 ref_1 ref_2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_top3 ref_2 ref_3 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_top4 ref_3 ref_4 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_top5 ref_4 vref VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_bot1 vref ref_6 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_bot2 ref_6 ref_7 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_bot3 ref_7 ref_8 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_bot4 ref_8 ref_9 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xref_bot5 ref_9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3

* The testbench opens the CM loop across this resistor for its loop-gain probe
xprobe mid cm_sense VSS sky130_fd_pr__res_high_po w=0.69 l=1  $ 1 kohm, nothing next to the gate it feeds

xcm_sense cm_drain cm_sense cmfb_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ low VT keeps the tail 90 mV out of triode at ss_cold
xcm_ref ref_drain vref cmfb_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches the sense device
xcm_load cm_drain cm_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 9 uA
xcm_ref_load ref_drain ref_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ equal drain voltage on both sides
xcm_mirror cm_gate cm_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1:1
xcm_diode cm_gate cm_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one sixth of the steered sink

.ends
