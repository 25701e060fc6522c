.subckt lo_divider INP INN IP IN QP QN IBIAS VDD VSS

* INPUT COUPLING
xcip INP CKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcin INN CKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrbp CKP CKB VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbn CKN CKB VSS sky130_fd_pr__res_high_po w=0.69 l=20

* CLOCK BIAS
xrct VDD CKB VSS sky130_fd_pr__res_high_po w=0.35 l=40
xckd CKB CKB CKS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcs CKS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=14

* TAIL MIRROR
xdio IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
xts TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58

* MASTER LATCH
xcmt AM CKP TM VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xcmh BM CKN TM VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmtp IN QN AM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtn IP QP AM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhp IN IP BM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhn IP IN BM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrmc VDD TOPM sky130_fd_pr__res_generic_po w=5 l=13.8
xrmp TOPM IP VSS sky130_fd_pr__res_high_po w=8.55 l=14.5
xrmn TOPM IN VSS sky130_fd_pr__res_high_po w=8.55 l=14.5

* SLAVE LATCH
xcst AS CKN TS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xcsh BS CKP TS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xstp QN IP AS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstn QP IN AS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshp QN QP BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshn QP QN BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsc VDD TOPS sky130_fd_pr__res_generic_po w=5 l=13.8
xrsp TOPS QP VSS sky130_fd_pr__res_high_po w=8.55 l=14.5
xrsn TOPS QN VSS sky130_fd_pr__res_high_po w=8.55 l=14.5

.ends
