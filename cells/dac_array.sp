.subckt dac_array OUTP OUTN B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 H HB VB VDD VSS
* SEGMENT 0, 1 UNIT
XU0_00 S0 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.6 uA at about 0.27 V overdrive, 2% sigma
XSP0 OUTP B0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ width scaled with the segment for equal VGS
XSN0 OUTN BB0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SEGMENT 1, 2 UNITS
XU1_00 S1 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1_01 S1 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 OUTP B1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 OUTN BB1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEGMENT 2, 4 UNITS
XU2_00 S2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_01 S2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_02 S2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_03 S2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 OUTP B2 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 OUTN BB2 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SEGMENT 3, 8 UNITS
XU3_00 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_01 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_02 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_03 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_04 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_05 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_06 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_07 S3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 OUTP B3 S3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 OUTN BB3 S3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SEGMENT 4, 16 UNITS
XU4_00 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_01 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_02 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_03 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_04 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_05 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_06 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_07 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_08 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_09 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_10 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_11 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_12 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_13 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_14 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_15 S4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP4 OUTP B4 S4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN4 OUTN BB4 S4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SEGMENT 5, 32 UNITS
XU5_00 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_01 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_02 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_03 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_04 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_05 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_06 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_07 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_08 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_09 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_10 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_11 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_12 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_13 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_14 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_15 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_16 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_17 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_18 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_19 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_20 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_21 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_22 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_23 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_24 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_25 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_26 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_27 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_28 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_29 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_30 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_31 S5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP5 OUTP B5 S5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSN5 OUTN BB5 S5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* HALF-STEP CELL
XHU1 HM VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two units in series give half a unit
XHU2 SH VB HM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHP OUTP H SH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN OUTN HB SH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMMIES
* Seven dummy units fill the 9 by 8 array of unit places.
XD0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
