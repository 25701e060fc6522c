# Model records

The real-number model of the channel (`model/rx_i_model.sv`) is written as its equations. The RF
source's EMF envelope (rf_i, rf_q) passes a compressive cubic written with the input IP3,
Y = X (1 - |X|^2 / A_ip3^2), and the conversion gain of the LNA, the mixer and the BB amp. The
offset, the LNA re-enable shift and the DAC term are added at the mixer outputs, and the sum passes
the output filter's two real poles and the BB amp's second-order section. The comparator adds its
offset and two noise draws to BBOUT at each rising edge of its clock. The model steps every
0.25 ns and runs in Icarus 13 and Verilator 5.046 with `-Wall` clean, apart from one named lint
waiver for the noise seed.

The `model` bench (`python3 model/characterise.py`) takes every parameter from short block benches
on transistors at the run's corner, simulates the whole channel on one tone run, and compares the
model's conversion gain with it. We use its parameters for the long records below, which are too
long for CI.

## Parameters

Each block bench loads its block with its next stage, as the existing benches do. The netlist is
the run's own, with the mixer core and the DAC array as extracted.

The figures of this section and the next are from the `model` bench of the release 4 run
(`signoff run signoff/nitpick_zero.toml` at commit e858a70, 2026-12-23, every row met; README,
section Results, gives its verdict). The records below read the parameter files of that run.

| Parameter | Source bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lna_gain_db | LNA with board and bias, mixer as load: .ac at 915 MHz, EMF/2 to the Gm gate | 12.83 | 13.72 | 11.46 |
| mixer_gain_db | mixer bench circuit: transient, LO running, Gm gate at 915 MHz to the filtered outputs at 5 MHz, referred to DC by the filter's .ac response | 5.13 | 5.07 | 4.70 |
| bb_gain_db | DAC, mixer loads, BB amp, comparator, output load: .ac at 100 kHz | 14.50 | 14.23 | 14.78 |
| filter_pole1_mhz, filter_pole2_mhz | same: .ac, current at the mixer outputs to the filtered outputs, two-pole fit | 35.9, 277.0 | 29.8, 222.2 | 44.7, 359.1 |
| bb_f0_mhz, bb_q | same: .ac, filtered outputs to BBOUT, second-order section fitted to the response | 78.7, 0.80 | 91.5, 0.78 | 69.2, 0.80 |
| iip3_dbm | two tones 1 MHz apart at each stage (about 10 mV at the Gm gate, 15 mV at the BB amp's input, 1 us window), each stage's cubic term from its IM3, cascaded to the pin | -18.59 | -19.53 | -16.98 |
| noise_nv (nV/rtHz, .noise estimate) | LNA .noise at 915 MHz and the calibration-noise bench's BBOUT density at 5 MHz, both sidebands, referred to the EMF | 2.98 | 2.54 | 3.77 |
| offset_mv | DAC and BB amp bench: transient, LO running, LNA output held, code 32 | -0.25 | -0.22 | -0.28 |
| dac_step_mv | DAC currents at eight codes times the .ac transimpedance | 4.80 | 4.23 | 5.35 |
| half_step_mv | same, half-step cell moved at code 32 | 2.35 | 2.07 | 2.61 |
| dac_error_0 to dac_error_5 | same, each segment against the average step | -0.05 to 0.01 % | -0.09 to 0.01 % | -0.03 to 0.01 % |
| cmp_offset_mv | comparator behind a stand-in of the BB amp: rising staircase of 0.1 mV steps, so known to 0.05 mV | -0.05 | -0.05 | -0.05 |
| cmp_noise_mv (.noise estimate) | same: preamplifier .noise from 1 MHz, referred to its input | 0.15 | 0.12 | 0.19 |
| cal_noise_mv (.noise estimate) | the calibration-noise bench: BBOUT noise with the LNA off from 1 MHz, the folded switch current and the latch | 0.51 | 0.45 | 0.55 |
| channel_nf_db (printed) | noise_nv against the 50 ohm source, DSB | 8.15 | 7.02 | 9.94 |

Each stage's share of the intercept at the pin is +1.8, +1.0 and +1.1 dBm for the LNA, -15.3,
-15.4 and -14.6 dBm for the mixer and -15.8, -17.4 and -13.1 dBm for the BB amp (tt, ss_cold,
ff_hot). The mixer and the BB amp set it together. The model's lna_shift_mv is 0: the model bench
reads -0.017 to 0.004 mV, and the calibration record draws it from the cal bench's samples. The
DAC step is taken from the DAC's currents because BBOUT at codes 0 and 63 lies where the BB amp
starts to compress. The end-to-end step of BBOUT is 4.80 mV at tt.

## Model against transistors

The channel tone run is the whole channel (search logic in Icarus through d_cosim, no calibration,
code 32) with four -60 dBm tones at 2.5, 5, 10 and 20 MHz above the 910 MHz LO. Gain is read as
the channel bench reads gain_db, over the last two 5 MHz periods. The model runs in Icarus with
the same tones, noise off.

| Corner | Transistors, 2.5 / 5 / 10 / 20 MHz | Model, 2.5 / 5 / 10 / 20 MHz | gain_err_db (5 MHz) |
|---|---|---|---|
| tt | 32.44 / 32.30 / 31.80 / 30.07 dB | 32.44 / 32.38 / 32.16 / 31.37 dB | 0.078 |
| ss_cold | 33.04 / 32.84 / 32.15 / 29.85 dB | 32.98 / 32.89 / 32.55 / 31.42 dB | 0.045 |
| ff_hot | 30.87 / 30.78 / 30.43 / 29.18 dB | 30.93 / 30.90 / 30.76 / 30.26 dB | 0.115 |

The model_gain row holds the 5 MHz figure within 1 dB. Above 10 MHz the model is up to 1.6 dB
high (ss_cold, 20 MHz), because the block benches fit each section alone and miss a pole that
only the whole channel shows. The records below use 5 and 6 MHz tones and an 8 to 20 MHz noise
band, so their noise floor reads up to that much high at the band's top.

### Two tones on transistors

`make two-tone` runs the whole channel at tt with two tones at 915 and 916 MHz against the 910 MHz
LO, at four levels a tone, and reads IM3 at 4 and 7 MHz.

The run: `make two-tone` on 2026-12-23 from 21:33 to 21:43 UTC at commit e858a70, beside other runs.

| Level a tone | Gain | IM3 | IIP3 |
|---|---|---|---|
| -38 dBm | 32.06 dB | -42.64 dBc | -16.68 dBm |
| -44 dBm | 32.19 dB | -54.68 dBc | -16.66 dBm |
| -50 dBm | 32.22 dB | -78.64 dBc | (-10.68 dBm, on the floor) |
| -56 dBm | 32.22 dB | -78.13 dBc | (-16.93 dBm, on the floor) |

Where IM3 follows the cubic (-38 and -44 dBm, 3 dB a dB), the channel's IIP3 is -16.7 dBm,
1.9 dB above the model's -18.6 dBm. The model's cascade adds each stage's IM3 in phase, which is
the bound for stages whose cubic terms share a sign. At -50 and -56 dBm the product sits on a
floor near -78 dBc (the simulator's and the window's), so those levels give no intercept.

## Records

All were run on 2026-12-23 from 21:25 to 21:31 UTC with `make model-records
MODEL_RUN=build/signoff/nitpick_zero` at commit e858a70 with the pooled LNA-shift sigma of the next
commit. They read the parameter files of the release 4 run's `model` bench, and the
comparator-offset and LNA-shift sigmas from the same run's mismatch samples (`MISMATCH_RUN`, by
default `build/signoff/nitpick_zero`). The records use Verilator and
write under `build/model_records`.

### Linearity

One tone at 5 MHz from -80 to -15 dBm in 2.5 dB steps, and two tones at 5 and 6 MHz from -80 to
-25 dBm each in 5 dB steps, noise off. Powers are available power at the pin; the output tones
are referred back to it through the model's small-signal gain at their own frequency.

| Corner | IIP3, two lowest levels | IIP3 at -40 dBm | Input 1 dB compression (2.5 dB steps) | Gain change at -30 dBm |
|---|---|---|---|---|
| tt | -18.60 dBm | -18.69 dBm | -27.5 dBm | -0.65 dB |
| ss_cold | -19.53 dBm | -19.64 dBm | -27.5 dBm | -0.82 dB |
| ff_hot | -16.98 dBm | -17.05 dBm | -25 dBm | -0.44 dB |

From the cubic, the 1 dB compression point is the IIP3 less 9.6 dB: -28.2, -29.1 and -26.6 dBm.

### Output spectrum

Two tones at 5 and 6 MHz, -45 dBm each, input noise on (seed 1), 131072 points at 1 ns after 1 us of
settling, Blackman window.

| Corner | Tones at BBOUT | IM3 at 4 and 7 MHz | Floor, 8 to 20 MHz | Expected floor |
|---|---|---|---|---|
| tt | 68.8, 66.6 mV | -52.4, -53.0 dBc | 56.3 nV/rtHz | 58.4 nV/rtHz |
| ss_cold | 72.9, 70.4 mV | -50.6, -51.2 dBc | 49.6 nV/rtHz | 51.4 nV/rtHz |
| ff_hot | 58.2, 56.4 mV | -55.6, -56.2 dBc | 61.6 nV/rtHz | 63.7 nV/rtHz |

The expected floor is noise_nv through the small-signal gain and the fitted sections. The measured
floor is about 0.3 dB lower, because the two tones hold the cubic's slope under its small-signal
value.

### Calibrations

Each corner has 10 mismatch draws of 1000 calibrations each with `rtl/sar_cal.sv`, every draw run
with the noise on and again with it off. The draws (numpy default_rng, seed 1000 + draw) are:
- DAC segment k error normal with sigma 1.38 % / sqrt(2^k), re-referred so the average step stays
  dac_step_mv, and the half step normal with sigma 0.98 %. 1.38 % is a unit sigma for which the
  release 2 DAC array row's worst of 30 samples, 0.23 steps, is 2.1 sigma of the mid-scale step.
- comparator offset normal, added to cmp_offset_mv, with the sigma of the release 4 run's
  comparator staircase over its ten samples at the corner: 0.77, 0.68 and 0.82 mV (tt, ss_cold,
  ff_hot);
- LNA shift normal, added to lna_shift_mv, with the sigma of the cal bench's lna_shift_mv over the
  run's samples at the corner: 0.160, 0.083 and 0.160 mV. The cal bench leaves the shift out where
  the final code is next to the reset code, so tt and ff_hot kept four samples each, and a corner
  with fewer than five takes the 13 samples of all three corners together;
- the model's noise seed equal to the draw number;
- each calibration's offset uniform over +-120 mV (Verilog $dist_uniform, seed the draw number).

The residual is BBOUT averaged over 200 ns from 60 ns after done, with the LNA on.

| Corner | Calibrations | Largest residual, noise on | 99.9 % | Largest, noise off | Over 10 mV | Codes moved by noise | Noise term, 3 sigma | Noise term, largest |
|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 5.50 mV | 4.87 mV | 4.35 mV | 0 | 858 | 4.23 mV | 5.74 mV |
| ss_cold | 10000 | 4.81 mV | 4.18 mV | 3.78 mV | 0 | 855 | 3.72 mV | 4.88 mV |
| ff_hot | 10000 | 5.87 mV | 5.43 mV | 4.74 mV | 0 | 911 | 4.86 mV | 6.47 mV |

The noise term is the residual with the noise on less the residual of the same calibration with
it off. Decision noise moves the final code by one step in 8.6 to 9.1 % of the calibrations and
never by two. At the residual it shows as a whole step moved, so its 3 sigma is near one step,
while the residual stays within half a step and the noise. Release 3's record gave 8.31, 12.54
and 6.73 mV at the same corners, with 11 calibrations over 10 mV at ss_cold.

![Residual offset over the model's calibrations](figures/residual_histogram.png)

### Decision noise on transistors

`make noisy-cal MODEL_RUN=build/signoff/nitpick_zero` (run as `python3 tb/noisy_cal.py
--parameters build/signoff/nitpick_zero/spec/model/ss_cold/model_parameters.txt` on 2026-12-23
from 21:44 to 21:58 UTC at commit e858a70, beside other runs) runs the cal bench at ss_cold, no
mismatch, with a seeded noise current into one mixer output. The current is white to 2 GHz
(0.25 ns samples, linearly interpolated) at 43.72 pA/rtHz, which gives the calibration-noise
bench's BBOUT noise of 0.448 mV rms. The model calibrates from
the same pretrim offset with the ss_cold parameters and the same seeds. The seeds drive different
generators, so the comparison is statistical, not draw by draw.

| Seed | Transistors: code | Transistors: residual | Model: code | Model: residual |
|---|---|---|---|---|
| 1 | 31 | 1.056 mV | 31 | 0.831 mV |
| 2 | 31 | 1.226 mV | 31 | 0.850 mV |
| 3 | 31 | 1.038 mV | 31 | 0.919 mV |
| 4 | 31 | 0.953 mV | 31 | 0.950 mV |
| 5 | 31 | 1.087 mV | 31 | 0.882 mV |
| 6 | 31 | 1.171 mV | 31 | 0.951 mV |
| 7 | 31 | 1.040 mV | 31 | 0.941 mV |
| 8 | 31 | 1.286 mV | 31 | 0.875 mV |

Without the noise the transistors end at code 31 with 1.18 mV. No seed moved the code on either
side: the offset lies about 0.9 mV, 2.0 sigma of the decision noise, from the nearest threshold.
The residual spreads by 0.33 mV over the eight seeds on transistors and by 0.12 mV in the model.
The injected current runs on through the residual window, and we have not split the spread
between the decisions and the window.

## Misses

- The model's IIP3 is -17.0 to -19.5 dBm against the -12 dBm stretch row, and 1.5 dB under the
  -18 dBm least at ss_cold. On transistors the intercept is higher (two tones, above).
- The noise parameters are .noise estimates with the LO stopped (the switched current's white noise
  folded from the LO frequency is in cal_noise_mv, not in noise_nv). The mixer's noise with the LO
  running is not in noise_nv.
- The model has no LO ripple, no settling of the LNA enable and no kickback. Each decision's noise
  is drawn independently, which holds because the baseband poles lie above the 25 MHz strobe rate.
- Above 10 MHz the model's gain is up to 1.6 dB high (above).
