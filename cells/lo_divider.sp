.subckt lo_divider INP INN IP IN QP QN IBIAS VDD VSS

* INPUT COUPLING
* Four units a side, 4.7 pF, about seven times the two clock gates that each side drives
xcip1 INP CKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcip2 INP CKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcip3 INP CKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcip4 INP CKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcin1 INN CKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcin2 INN CKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcin3 INN CKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcin4 INN CKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrbp CKP CKB VSS sky130_fd_pr__res_high_po w=0.69 l=5  $ 2.9 kohm, 15 ns with the coupling, so the clock bias follows the power-up ramp
xrbn CKN CKB VSS sky130_fd_pr__res_high_po w=0.69 l=5

* CLOCK BIAS
* The diode runs at the clock pairs' current density at the clock crossing, so the tails sit near
* CKS, about 0.3 V at tt. CKB drives the 9.4 pF of coupling through xrbp and xrbn, so the branch
* runs at 80 uA to settle it within the power-up ramp; at 20 uA the divider locked 120 ns late.
xrct VDD CKB VSS sky130_fd_pr__res_high_po w=1.4 l=40  $ 9.6 kohm, 80 uA
xckd CKB CKB CKS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ a clock device's W/L over 6, for 80 uA against 0.46 mA
xrcs CKS VSS VSS sky130_fd_pr__res_high_po w=1.4 l=14  $ 3.5 kohm

* TAIL MIRROR
* Each tail is 48 units of the pin diode, because a single 180 um device drifted 3.5 % from the
* 4 um diode between ss_cold and ff_hot with the kit's narrow-width VT term, which moved the high
* level by 4 mV.
xdio IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA pin diode, L = 1 um for the ratio

* master tail, 0.91 mA at tt
xtm1 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm2 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm3 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm4 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm5 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm6 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm7 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm8 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm9 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm10 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm11 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm12 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm13 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm14 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm15 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm16 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm17 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm18 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm19 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm20 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm21 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm22 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm23 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm24 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm25 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm26 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm27 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm28 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm29 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm30 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm31 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm32 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm33 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm34 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm35 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm36 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm37 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm38 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm39 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm40 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm41 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm42 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm43 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm44 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm45 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm46 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm47 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm48 TM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slave tail
xts1 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts2 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts3 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts4 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts5 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts6 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts7 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts8 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts9 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts10 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts11 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts12 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts13 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts14 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts15 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts16 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts17 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts18 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts19 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts20 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts21 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts22 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts23 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts24 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts25 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts26 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts27 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts28 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts29 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts30 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts31 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts32 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts33 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts34 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts35 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts36 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts37 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts38 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts39 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts40 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts41 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts42 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts43 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts44 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts45 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts46 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts47 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts48 TS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MASTER LATCH
xcmt AM CKP TM VSS sky130_fd_pr__nfet_01v8 w=192 l=0.3 ad=55.68 as=55.68 pd=384.58 ps=384.58  $ 58 um2 for 0.15 deg sigma of quadrature error, L for a matched W/L
xcmh BM CKN TM VSS sky130_fd_pr__nfet_01v8 w=192 l=0.3 ad=55.68 as=55.68 pd=384.58 ps=384.58
xmtp IN QN AM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ low VT leaves the clock pair its headroom at ss_cold, small for the outputs' load
xmtn IP QP AM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhp IN IP BM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ hold pair at the track pair's size
xmhn IP IN BM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrmc VDD TOPM VSS sky130_fd_pr__res_generic_nd w=5 l=5.88  $ n-diffusion, 141 ohm within 2 % over the corners, so the high level follows VDD
xctm1 VDD TOPM sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 2.3 pF with xctm2, holds TOPM's ripple at twice the LO2 to a few mV
xctm2 VDD TOPM sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrmp TOPM IP VSS sky130_fd_pr__res_high_po w=8.55 l=14.5  $ 600 ohm, 0.55 V of swing at 0.91 mA
xrmn TOPM IN VSS sky130_fd_pr__res_high_po w=8.55 l=14.5

* SLAVE LATCH
* The master's sizes, so that I and Q carry the same load and delay
xcst AS CKN TS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.3 ad=55.68 as=55.68 pd=384.58 ps=384.58
xcsh BS CKP TS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.3 ad=55.68 as=55.68 pd=384.58 ps=384.58
xstp QN IP AS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstn QP IN AS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshp QN QP BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshn QP QN BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsc VDD TOPS VSS sky130_fd_pr__res_generic_nd w=5 l=5.88
xcts1 VDD TOPS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcts2 VDD TOPS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrsp TOPS QP VSS sky130_fd_pr__res_high_po w=8.55 l=14.5
xrsn TOPS QN VSS sky130_fd_pr__res_high_po w=8.55 l=14.5

.ends
