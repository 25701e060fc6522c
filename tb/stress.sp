stress testbench, the mixer bench's circuit with the core's Gm row at its drawn SA and SB
.include ../cells/lo_limiter.sp

* CORE AND MIXER
* Copies of the schematic core and mixer, which the project's tests keep equal to the cells, with
* sa and sb on every Gm row device. They are the drawn distances from each gate's left and right
* edges to the ends of its own diffusion, as layout/centroid.py reads them from the drawn cell
* (gm_units); the tests compare them with the drawing. Gm units are numbered left to right. sa and
* sb are in um like w and l, because the kit's scale option multiplies them too: sa=1.025u would be
* 1e-12 m.
.subckt mixer_core_stress RF SW LOP LON XP XN OUTP OUTN REP GB DS KD KS VDD VSS
xgm1 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xgm2 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xgm3 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xgm4 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xgm5 SW RF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xbd DS GB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xbk1 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xbk2 KD GB KS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=1.025 sb=0.285
xswp XP LOP SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xswn XN LON SW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp3 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xlp4 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln3 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xln4 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr1 VDD REP1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr2 REP1 REP2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
xrr3 REP2 REP VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
.ends

.subckt mixer_stress IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS
xcc IN RF sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrb GB RF VSS sky130_fd_pr__res_high_po w=0.69 l=11.4
xpm DT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrk KS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9
xdsp DT LOP DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdsn DT LON DS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xksp PG LOP KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xksn PG LON KD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps SH PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnsd SH SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnls GB SH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrls DT GB VSS sky130_fd_pr__res_high_po w=0.35 l=14.5
xsu1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 SU GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr REP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr REP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrsp DACP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrsn DACN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcs CMS VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfc VDD CMS FC VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfr VDD REP FR VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnfc FC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfr FR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap OD FC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xan ERRA FR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp OD OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlm ERRA OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe ERRA ERR VSS sky130_fd_pr__res_high_po w=0.69 l=1
xcd ERR VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrf ERR PBLEED VSS sky130_fd_pr__res_high_po w=0.35 l=19
xcf PBLEED VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbl1 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl2 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl3 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl4 SW PBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcore RF SW LOP LON XP XN DACP DACN REP GB DS KD KS VDD VSS mixer_core_stress
xc0 XP XN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrxp XP DACP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xrxn XN DACN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xc1 DACP DACN sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1p DACP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1n DACN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xr2p DACP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xr2n DACN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xc2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
.ends

* SUPPLIES
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}

* LO
* 50 ohm generators, 0.3 V a side in antiphase
vlop lop_src 0 sin(0 0.3 910e6 0 0 0)
vlon lon_src 0 sin(0 0.3 910e6 0 0 180)
rlop lop_src lop_in 50
rlon lon_src lon_in 50

* bias cell stand-in
ilo 0 ibias_lo dc 20u
xlim lop_in lon_in lo_p lo_n ibias_lo vdd_lo 0 lo_limiter

* RF
* LNA output stand-in: its load, four 5.73/3 poly strips (61 ohm), returned to its 1.62 V level
* through the source
vrf rf_src 0 dc 1.62 sin(1.62 1m 915e6) ac 1
xrs1 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs2 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs3 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3
xrs4 rf_src in 0 sky130_fd_pr__res_high_po w=5.73 l=3

* bias cell stand-in
imix 0 ibias_mix dc 20u
xmix in lo_p lo_n dacp dacn outp outn ibias_mix vdd_mix 0 mixer_stress

* LOADS
* offset DAC stand-in at mid code, about 19 uA a side
idac 0 dac_bias dc 19u
xdacd dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacp dacp dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacn dacn dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BB amp input stand-in, 0.1 pF a side
xbbp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbbn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.save v(vdd_mix) @r.xmix.xrxp.rbody[i] @r.xmix.xrxn.rbody[i]
.save @m.xmix.xcore.xgm1.msky130_fd_pr__nfet_01v8[id] @m.xmix.xcore.xbd.msky130_fd_pr__nfet_01v8[id]

.control
* 300 ns of settling, then a window of exactly one 5 MHz period
tran 25p 500n 300n 25p
linearize
let last = length(time) - 2

* SWITCHED CURRENT
* As the mixer bench reads it, through the drain filter resistors
let iswitch = abs(@r.xmix.xrxp.rbody[i][0,last]) + abs(@r.xmix.xrxn.rbody[i][0,last])
let isw_ua = 1e6 * mean(iswitch)
let gm_unit_ua = 1e6 * mean(@m.xmix.xcore.xgm1.msky130_fd_pr__nfet_01v8[id][0,last])
let diode_ua = 1e6 * mean(@m.xmix.xcore.xbd.msky130_fd_pr__nfet_01v8[id][0,last])
let density_ratio = gm_unit_ua / diode_ua
print isw_ua gm_unit_ua diode_ua density_ratio
.endc
.end
