bbamp: baseband amplifier settling after a half-range DAC step, gain, loop gains, noise, compression, saturation margins
.include ../cells/bias.sp
.include ../cells/lo_limiter.sp
.include ../cells/mixer.sp
.include ../cells/offset_dac.sp
.include ../cells/bbamp.sp
.include ../cells/comparator.sp

* SCHEDULE
* Strobes rise at 10 ns + k 40 ns. The DAC step follows the strobe at 170 ns by 2 ns, as a search
* step does. The settled level is read at 244 to 248 ns. The LO runs and the LNA is off, as while
* calibrating.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbb_meter vdd vdd_bb 0
iref vdd ibias 20u
rref ibias 0 1meg
xbias ibias i_lna i_mix i_lo i_bb i_dac vdd 0 bias

* LNA OUTPUT
* The LNA's load and stand-in sink keep its output near 1.62 V while calibrating, behind about 61 ohm.
vlna lna_emf 0 1.62
rlna lna_emf lna_out 61
xlna_bias i_lna i_lna 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LO
vlop lo_emf_p 0 dc 0 sin(0 0.3 910e6)
vlon lo_emf_n 0 dc 0 sin(0 -0.3 910e6)
rlop lo_emf_p lo_p 50
rlon lo_emf_n lo_n 50
xlo lo_p lo_n lo_swp lo_swn i_lo vdd 0 lo_limiter

* MIXER AND OFFSET DAC
* The DAC moves from code 16 to 48 right after a strobe, a step of half its range, as a search
* step does. The code bits come through 100 ps edges, as from the logic's bridges.
xmix lna_out lo_swp lo_swn mix_p mix_n filter_p filter_n i_mix vdd 0 mixer
vc5 c5 0 pwl(0 0 172n 0 172.1n {vdd})
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vhalf half 0 {vdd}
xdac mix_p mix_n c5 c4 c3 c2 c1 c0 half i_dac vdd 0 offset_dac

* Input offset for the saturation margins, zero in the transient and .ac
voffset_p filter_p inp 0
voffset_n filter_n inn 0

* BB AMP AND COMPARATOR
xbb inp inn outp outn i_bb vdd_bb 0 bbamp
* Five strobes, the last just before the step. The clock then stops, so later strobes' kickback
* stays out of the settling record.
vclk clk_emf 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0
+ 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0
+ 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0)
rclk clk_emf clk 50
xcmp outp outn clk decision_p decision_n vdd 0 comparator

* LOADS
* Stand-ins for a logic input on each decision, and the user's filter or ADC at BBOUT
xlogic_n_p logic_p decision_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_p logic_p decision_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n_n logic_n decision_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlogic_p_n logic_n decision_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_cap_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_cap_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_res outp outn 0 sky130_fd_pr__res_high_po w=0.69 l=210.9

* WIRE LOADS
* Estimates of about 0.1 fF/um of route
cwire_in_p inp 0 10f
cwire_in_n inn 0 10f
cwire_mix_p mix_p 0 20f
cwire_mix_n mix_n 0 20f
cwire_lo_p lo_swp 0 25f
cwire_lo_n lo_swn 0 25f
cwire_out_p outp 0 15f
cwire_out_n outn 0 15f
cwire_clk clk 0 10f

* CM LOOP PROBE
* A series source and a shunt current source at the CMFB input, across the cell's probe resistor,
* which is opened for the .ac runs only. No DC current flows there, so the operating point stays.
vprobe xbb.cm_sense xbb.mid dc 0 ac 0
iprobe 0 xbb.cm_sense dc 0 ac 0

* DEGENERATION LOOP PROBES
* The same injection at each side's feedback device, across the cell's probe resistors. Driven
* in antiphase they probe the differential loop, in phase the common-mode one.
vloop_p xbb.src_p xbb.feed_p dc 0 ac 0
vloop_n xbb.src_n xbb.feed_n dc 0 ac 0
iloop_p 0 xbb.src_p dc 0 ac 0
iloop_n 0 xbb.src_n dc 0 ac 0

* AC STIMULUS
iac mix_n mix_p dc 0 ac 0

* TONE
* A 5 MHz differential current where the mixer core's output flows, zero until the compression runs
itone mix_n mix_p dc 0 sin(0 0 5e6)

.control
save outp outn inp inn xbb.mid xbb.cm_sense xbb.feed_p xbb.src_p vbb_meter#branch vprobe#branch vloop_p#branch

* SETTLING
tran 20p 249n 0 20p
let diff = v(outp) - v(outn)
meas tran v_before avg diff from=160n to=170n
meas tran v_final avg diff from=244n to=248n
meas tran i_idle avg vbb_meter#branch from=100n to=168n
let common = (v(outp) + v(outn))/2
meas tran cm_idle avg common from=100n to=168n
* half a DAC step: the 32-code step over 64
let band = abs(v_final - v_before)/64
let t_step = 172n
let window = (time ge t_step) * (time le 248n)
let outside = abs(diff - v_final) gt band
let t_last = vecmax(outside * window * time)
* A step that never leaves the band, or an output that never settles, cannot pass: the first
* prints nothing, the second prints the window length.
if t_last > t_step
  let settle = (t_last - t_step)*1e9
  echo "settle_ns = $&settle"
else
  echo "settle: the output never left the band"
end
let step_mv = (v_final - v_before)*1e3
let i_ma = i_idle*1e3
echo "bb_step_mv = $&step_mv"
echo "i_bbamp_ma = $&i_ma"
echo "out_cm_v = $&cm_idle"

* GAIN
alter @iac[acmag]=1
ac dec 20 100k 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=5meg
meas ac gain_low find gain_mag at=100k
let corner_level = gain_low - 3
meas ac bb_pole_hz when gain_mag=corner_level fall=1
let gain_5m = 10^(gain_db/20)
set gain_5m_value = "$&gain_5m"
let transfer = abs(v(outp) - v(outn))
meas ac transfer_5m find transfer at=5meg
set transfer_value = "$&transfer_5m"

* CM LOOP GAIN
alter @r.xbb.xprobe.rbody[resistance]=1e12
alter @r.xbb.xprobe.rhead[resistance]=1e12
alter @iac[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 100k 10g
let loop_v = -v(xbb.mid)/v(xbb.cm_sense)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100k 10g
let loop_i = i(vprobe)/(1 - i(vprobe))
let loop_v = ac2.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac cm_ugf when loop_db=0 fall=1
meas ac cm_phase find loop_phase when loop_db=0 fall=1
meas ac cm_dc_db find loop_db at=100k
* The continuous phase can pass a notch upwards and end a turn high, so the angle at crossover is
* taken in (-360, 0] before the margin is read from it.
let pm = 180 + cm_phase - 360*ceil(cm_phase/360)
echo "cmfb_pm_deg = $&pm"
alter @iprobe[acmag]=0

* DEGENERATION LOOP GAINS
alter @r.xbb.xloop_probe_p.rsky130_fd_pr__res_generic_po[resistance]=1e12
alter @r.xbb.xloop_probe_n.rsky130_fd_pr__res_generic_po[resistance]=1e12
foreach sign -1 1
  alter @vloop_p[acmag]=1
  alter @vloop_n[acmag]=$sign
  ac dec 40 100k 10g
  let loop_v = -v(xbb.feed_p)/v(xbb.src_p)
  set voltage_plot = $curplot
  alter @vloop_p[acmag]=0
  alter @vloop_n[acmag]=0
  alter @iloop_p[acmag]=1
  alter @iloop_n[acmag]=$sign
  ac dec 40 100k 10g
  let loop_i = i(vloop_p)/(1 - i(vloop_p))
  let loop_v = {$voltage_plot}.loop_v
  let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac degen_ugf when loop_db=0 fall=1
  meas ac degen_phase find loop_phase when loop_db=0 fall=1
  meas ac degen_dc_db find loop_db at=100k
  let degen_pm = 180 + degen_phase - 360*ceil(degen_phase/360)
  if $sign < 0
    echo "degen_pm_deg = $&degen_pm"
    echo "degen_loop_db = $&degen_dc_db"
  else
    echo "degen_cm_pm_deg = $&degen_pm"
  end
  alter @iloop_p[acmag]=0
  alter @iloop_n[acmag]=0
end

* NOISE
* .noise estimate at 5 MHz of the BB amp's own devices, referred to its input by the 5 MHz gain.
* The probe resistors are open by now and stay out of the sum.
* The save list would leave the noise analysis no data, so it is cleared here and set again after.
delete all
noise v(outp, outn) iac lin 1 5meg 5meg 1
let own = 0
foreach device xtail xdrive_sink_p xdrive_sink_n xdrive_ref xreturn_fixed xreturn_steered xcm_diode xbias_diode xbias_casc xbias_cmfb xbias_pref
  let own = own + "onoise.m.xbb.{$device}.msky130_fd_pr__nfet_01v8"^2
end
foreach device xin_p xin_n xcm_sense xcm_ref
  let own = own + "onoise.m.xbb.{$device}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach device xfeed_p xfeed_n xout_p xout_n xpref_diode xdrive_ref_source xcasc_p xcasc_n xcasc_diode xcm_load xcm_ref_load xcm_mirror
  let own = own + "onoise.m.xbb.{$device}.msky130_fd_pr__pfet_01v8_lvt"^2
end
foreach device xdegen_p xdegen_n xdegen_p2 xdegen_n2 xtop_p xtop_n xload_p1 xload_p2 xload_p3 xload_n1 xload_n2 xload_n3 xsense_p xsense_n xdrive_deg_p1 xdrive_deg_p2 xdrive_deg_n1 xdrive_deg_n2 xdrive_ref_deg1 xdrive_ref_deg2 xfold_drop1 xfold_drop2 xfold_drop3 xfold_drop4 xfold_drop5 xfold_drop6 xfold_drop7 xfold_drop8 xref_top1 xref_top2 xref_top3 xref_top4 xref_top5 xref_bot1 xref_bot2 xref_bot3 xref_bot4 xref_bot5
  let own = own + "onoise_r.xbb.{$device}.rbody"^2 + "onoise_r.xbb.{$device}.rhead"^2
end
let bb_noise = sqrt(own)/$gain_5m_value*1e9
let path_noise = onoise_spectrum/$gain_5m_value*1e9
echo "bb_noise_nv = $&bb_noise"
echo "input_noise_nv = $&path_noise"
save outp outn inp inn

* COMPRESSION
* 5 MHz gain of the BB amp, BBOUT over its input, at 0.7 V differential peak at BBOUT against a
* tenth of that, over two periods after the DAC step and the last strobe have settled. The LO is
* at rest, so the step can follow the baseband alone.
alter @vlop[sin] = [ 0 0 910e6 ]
alter @vlon[sin] = [ 0 0 910e6 ]
foreach level 0.07 0.7
  let drive = $level/$transfer_value
  alter @itone[sin] = [ 0 $&drive 5e6 ]
  tran 0.2n 700n 290n 0.2n
  let phase = 2*pi*5e6*time
  let output = v(outp) - v(outn)
  let input = v(inp) - v(inn)
  let output_sin = output*sin(phase)
  let output_cos = output*cos(phase)
  let input_sin = input*sin(phase)
  let input_cos = input*cos(phase)
  meas tran os integ output_sin from=300n to=700n
  meas tran oc integ output_cos from=300n to=700n
  meas tran is integ input_sin from=300n to=700n
  meas tran ic integ input_cos from=300n to=700n
  let output_peak = sqrt(os^2 + oc^2)/200n
  let input_peak = sqrt(is^2 + ic^2)/200n
  let tone_gain = output_peak/input_peak
  if $level < 0.1
    set small_gain = "$&tone_gain"
  else
    set large_gain = "$&tone_gain"
    echo "bb_tone_peak_v = $&output_peak"
  end
end
let compression = 20*log10($small_gain/$large_gain)
echo "bb_compression_db = $&compression"
alter @itone[sin] = [ 0 0 5e6 ]
alter @vlop[sin] = [ 0 0.3 910e6 ]
alter @vlon[sin] = [ 0 -0.3 910e6 ]

* SATURATION MARGINS
* Least VDS - VDSAT over every BB amp device with the input differential at +-30 mV (the DAC's
* full range at a gain of 5) and at +-150 mV.
op
let base = v(inp) - v(inn)
set base_value = "$&base"
set worst_30 = 10
set worst_150 = 10
foreach target 30m -30m 150m -150m
  let shift = ($target - $base_value)/2
  let minus = -shift
  alter voffset_p dc = $&minus
  alter voffset_n dc = $&shift
  op
  let worst = 10
  foreach device xtail xdrive_sink_p xdrive_sink_n xreturn_fixed xreturn_steered xcm_diode xbias_diode xbias_casc xbias_cmfb xbias_pref xdrive_ref
    let margin = @m.xbb.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xbb.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  foreach device xin_p xin_n xcm_sense xcm_ref
    let margin = @m.xbb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  foreach device xfeed_p xfeed_n xout_p xout_n xpref_diode xdrive_ref_source xcasc_p xcasc_n xcasc_diode xcm_load xcm_ref_load xcm_mirror
    let margin = abs(@m.xbb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
let applied = (v(inp) - v(inn))*1e3
  let output = (v(outp) - v(outn))*1e3
  let worst_mv = worst*1e3
  echo "input $&applied mV, output $&output mV, least margin $&worst_mv mV at $worst_device"
  if abs($target) < 0.1
    if worst < $worst_30
      set worst_30 = "$&worst"
    end
  else
    if worst < $worst_150
      set worst_150 = "$&worst"
    end
  end
end
let sat_30 = $worst_30*1e3
let sat_150 = $worst_150*1e3
echo "sat_margin_mv = $&sat_30"
echo "sat_margin_150_mv = $&sat_150"
.endc
.end
