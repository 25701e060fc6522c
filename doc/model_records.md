# Model records

The real-number model of the channel (`model/rx_i_model.sv`) is written as its equations. The RF
source's EMF envelope (rf_i, rf_q) passes a compressive cubic written with the input IP3,
Y = X (1 - |X|^2 / A_ip3^2), and the conversion gain of the LNA, the mixer and the BB amp. The
offset, the LNA re-enable shift and the DAC term are added at the mixer outputs, and the sum passes
the output filter's two real poles and the BB amp's two. The comparator adds its offset and two
noise draws to BBOUT at each rising edge of its clock. The model steps every 0.25 ns and runs in
Icarus 13 and Verilator 5.046 with `-Wall` clean, apart from one named lint waiver for the noise
seed.

The `model` bench (`python3 model/characterise.py`) takes every parameter from short block benches
on transistors at the run's corner, simulates the whole channel on one tone run, and compares the
model's conversion gain with it. We use its parameters for the long records below, which are too
long for CI.

## Parameters

Each block bench loads its block with its next stage, as the existing benches do. The netlist is
the run's own, with the mixer core and the DAC array as extracted.

The figures of this section and the next are from the `model` bench of the release run
(`signoff run signoff/nitpick_zero.toml --release` on a clone of commit 3b2c13f, 2026-12-23).

| Parameter | Source bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lna_gain_db | LNA with board and bias, mixer as load: .ac at 915 MHz, EMF/2 to the Gm gate | 12.73 | 13.63 | 11.35 |
| mixer_gain_db | mixer bench circuit: transient, LO running, Gm gate at 915 MHz to the filtered outputs at 5 MHz, referred to DC by the filter's .ac response | 6.39 | 8.08 | 5.01 |
| bb_gain_db | DAC, mixer loads, BB amp, comparator, output load: .ac at 100 kHz | 19.83 | 21.85 | 17.70 |
| filter_pole1_mhz, filter_pole2_mhz | same: .ac, current at the mixer outputs to the filtered outputs, two-pole fit to 300 MHz | 30.1, 116.5 | 24.3, 92.9 | 37.0, 147.2 |
| bb_pole_mhz, bb_pole2_mhz | same: .ac, filtered outputs to BBOUT, two-pole fit to 500 MHz | 60.2, 566 | 54.2, 678 | 68.6, 503 |
| iip3_dbm | cubic fits of the LNA (3 levels), mixer (3 levels) and BB amp (4 levels) compression, cascaded to the pin | -26.57 | -30.75 | -23.35 |
| noise_nv (nV/rtHz, .noise estimate) | LNA .noise at 915 MHz and the calibration-noise bench's BBOUT density at 5 MHz, both sidebands, referred to the EMF | 2.88 | 2.45 | 3.69 |
| offset_mv | DAC and BB amp bench: transient, LO running, LNA output held, code 32 | -0.29 | -0.46 | -0.19 |
| lna_shift_mv | channel tone run at the reset code, LNA on, less offset_mv | -0.04 | -0.15 | -0.01 |
| dac_step_mv | DAC currents at eight codes times the .ac transimpedance | 4.98 | 6.69 | 3.75 |
| half_step_mv | same, half-step cell moved at code 32 | 2.38 | 3.23 | 1.77 |
| dac_error_0 to dac_error_5 | same, each segment against the average step | -0.06 to 0.01 % | -0.11 to 0.01 % | -0.04 to 0.01 % |
| cmp_offset_mv | comparator behind a 1.8 kohm stand-in of the BB amp: rising staircase of 0.1 mV steps, so known to 0.05 mV | -0.05 | -0.05 | -0.05 |
| cmp_noise_mv (.noise estimate) | same: preamplifier .noise, 1 kHz to 3 GHz, referred to its input | 0.20 | 0.16 | 0.24 |
| cal_noise_mv (.noise estimate) | the calibration-noise bench as it stands, BBOUT noise with the LNA off | 1.60 | 2.37 | 1.08 |

The LNA gain from a short transient at the same bench reads 0.30 to 0.36 dB under the .ac figure
(12.39 dB at tt). The .ac figure is the one used, and with it the model agrees with the channel
within 0.16 dB. The DAC step is taken from the DAC's currents because BBOUT at codes 0 and 63
lies where the BB amp compresses by about 1.5 %. The end-to-end step of BBOUT is 4.90 mV at tt.

## Model against transistors

The channel tone run is the whole channel (search logic in Icarus through d_cosim, no calibration,
code 32) with four -60 dBm tones at 2.5, 5, 10 and 20 MHz above the 910 MHz LO. Gain is read as
the channel bench reads gain_db, over the last two 5 MHz periods. The model runs in Icarus with
the same tones, noise off.

| Corner | Transistors, 5 MHz | Model, 5 MHz | gain_err_db | iip3_dbm (model, two tones) | Bench time |
|---|---|---|---|---|---|
| tt | 38.87 dB | 38.76 dB | 0.11 | -26.57 | 124 s |
| ss_cold | 43.32 dB | 43.22 dB | 0.09 | -30.75 | 125 s |
| ff_hot | 34.10 dB | 33.94 dB | 0.16 | -23.36 | 118 s |

The bench time is wall time in the release run, where the three corners ran at once beside the
other benches. About two thirds of it is the channel tone run.

Over baseband frequency the model stays within 0.23 dB of the transistors from 2.5 to 20 MHz at
every corner (largest at ss_cold, 20 MHz, 40.48 dB against 40.25 dB). The iip3 row's -12 dBm is
missed by 11 to 19 dB. The BB amp sets the intercept. Its own IIP3 is about 0.15 V peak at its
input at tt, and the 19 dB of LNA and mixer gain ahead of it bring that to -21 to -30 dBm at the
pin over the corners. The LNA alone is at +1.8 to +3.3 dBm and the mixer alone at -18.9 to -21.2 dBm.

## Records

All were run on 2026-12-23 at 06:20 with `make model-records MODEL_RUN=build/signoff/nitpick_zero`
in the clone of commit 3b2c13f that made the release run, so they read that run's `model`
parameters. Together they took 103 s. The records use Verilator and write under
`build/model_records`. Without MODEL_RUN they read the parameters that `make model-parameters`
writes (the `model` bench at tt, ss_cold and ff_hot, into `build/model_parameters`).

### Linearity

One tone at 5 MHz from -80 to -15 dBm in 2.5 dB steps, and two tones at 5 and 6 MHz from -80 to
-25 dBm each in 5 dB steps, noise off. Powers are available power at the pin; the output tones
are referred back to it through the model's small-signal gain at their own frequency.

| Corner | IIP3, two lowest levels | IIP3 at -40 dBm | Input 1 dB compression | Gain change at -30 dBm |
|---|---|---|---|---|
| tt | -26.57 dBm | -27.20 dBm | -35 dBm | -4.9 dB |
| ss_cold | -30.75 dBm | -32.18 dBm | -40 dBm | -9.0 dB |
| ff_hot | -23.36 dBm | -23.65 dBm | -32.5 dBm | -2.1 dB |

IM3 rises 3 dB a dB up to -45 dBm at every corner. Past the cubic's peak, 4.8 dB under the
intercept, the model holds its output, so it says nothing about blocking above -28 to -36 dBm.

### Output spectrum

Two tones at 5 and 6 MHz, -45 dBm each, input noise on (seed 1), 131072 points at 1 ns after 1 us of
settling, Blackman window.

| Corner | Tones at BBOUT | IM3 at 4 and 7 MHz | Floor, 8 to 20 MHz | Expected floor |
|---|---|---|---|---|
| tt | 139, 134 mV | -36.2, -36.8 dBc | 103 nV/rtHz | 112 nV/rtHz |
| ss_cold | 217, 208 mV | -27.2, -27.8 dBc | 129 nV/rtHz | 153 nV/rtHz |
| ff_hot | 81, 79 mV | -42.8, -43.4 dBc | 80 nV/rtHz | 85 nV/rtHz |

The expected floor is noise_nv through the small-signal gain and poles. The measured floor is 0.5
to 1.5 dB lower because the two tones hold the cubic's slope under its small-signal value, by most
at ss_cold where they sit 14 dB under the intercept.

### Calibrations

Each corner has 10 mismatch draws of 1000 calibrations each with `rtl/sar_cal.sv`, every draw run
with the noise on and again with it off. The draws (numpy default_rng, seed 1000 + draw) are:
- DAC segment k error normal with sigma 1.38 % / sqrt(2^k), re-referred so the average step stays
  dac_step_mv, and the half step normal with sigma 0.98 %. 1.38 % is a unit sigma for which the
  release 2 DAC array row's worst of 30 samples, 0.23 steps, is 2.1 sigma of the mid-scale step.
- comparator offset normal, sigma 0.7 mV (the input pair's VT sigma), added to cmp_offset_mv;
- LNA shift normal, sigma 0.5 mV, added to lna_shift_mv;
- the model's noise seed equal to the draw number;
- each calibration's offset uniform over +-120 mV (Verilog $dist_uniform, seed the draw number).

The residual is BBOUT averaged over 200 ns from 60 ns after done, with the LNA on.

| Corner | Calibrations | Largest residual, noise on | 99.9 % | Largest, noise off | Over 10 mV | Codes moved by noise | Noise term, 3 sigma | Noise term, largest |
|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 8.31 mV | 7.57 mV | 4.78 mV | 0 | 2590 | 7.63 mV | 9.16 mV |
| ss_cold | 10000 | 12.54 mV | 10.06 mV | 6.16 mV | 11 | 2744 | 10.58 mV | 13.84 mV |
| ff_hot | 10000 | 6.73 mV | 5.96 mV | 4.12 mV | 0 | 2268 | 5.38 mV | 4.67 mV |

The noise term is the residual with the noise on less the residual of the same calibration with
it off. Decision noise moves the final code by one step in 23 to 27 % of the calibrations and by
two steps in 2 of 30000. This is the design review's F8 term, which the transient runs lack. Its
.noise estimate at the comparator input is 3.3 to 7.1 mV (3 sigma, 1.1 to 2.4 mV rms), and at the
residual it shows as a whole step moved: 5.4 to 10.6 mV at 3 sigma, against the 1.5 mV term of the
residual budget.

## Misses

- The residual exceeds the specification's 10 mV in 11 of 10000 calibrations at ss_cold (largest
  12.54 mV, six of the ten draws), with decision noise from the .noise estimate. With the noise
  off the largest is 6.16 mV. The transistor runs cannot show this, since their devices are silent.
- The model's IIP3 is -23.4 to -30.7 dBm against the -12 dBm stretch row.
- The noise parameters are .noise estimates with the LO stopped (the switched current's white noise
  folded from the LO frequency is in cal_noise_mv, not in noise_nv). The mixer's noise with the LO
  running is not in noise_nv.
- The model has no LO ripple, no settling of the LNA enable and no kickback; each decision's noise
  is drawn independently, which holds because the baseband poles lie above the 25 MHz strobe rate.
