# Crossings

The sign-off run judges the channel at tt, ss_cold and ff_hot. Before the corners count as closed,
we run each block's shortest bench, and the whole channel, once at the crossings that the
specification's ranges allow beyond those three corners. The crossings are corners of
`tb/crossings.toml`, which includes the sign-off configuration, so the benches, rows and drawn
cells are the same: the mixer core and the DAC array were simulated from their extraction
(`extracted_cells` = 2 in every channel run).

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.7 V | 85 C | high |
| ss_cold_1v9 | ss | 1.9 V | -40 C | high |
| ff_hot_1v7 | ff | 1.7 V | 85 C | low |
| ff_cold | ff | 1.9 V | -40 C | low |
| ss_rc_low | ss | 1.7 V | -40 C | low |
| ff_rc_high | ff | 1.9 V | 85 C | high |

The run: `make crossings` on 2026-12-23 from 21:33 to 21:43 UTC, on the circuits of commit
e858a70 (release 4) and beside other runs, which calls `signoff sim tb/crossings.toml lna mixer mixer_core bbamp
dac_array settle channel --corner ss_hot,ss_cold_1v9,ff_hot_1v7,ff_cold,ss_rc_low,ff_rc_high
--samples 0`. Mismatch rows were left out (`--samples 0`), so the cal and gain benches did not
run. The channel bench carries the residual at each crossing without mismatch.

## Rows

Every row that the benches carry was met at every crossing.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function (channel residual) | at most 10 mV | 1.46 mV | ff_cold |
| conv_gain | at least 28 dB | 29.83 dB | ff_hot_1v7 |
| s11 | at most -8 dB | -12.5 dB | ff_rc_high |
| lna_nf (.noise estimate) | at most 4.5 dB | 3.28 dB | ff_hot_1v7 |
| cal_time | at most 400 ns | 360.3 ns | ss_rc_low |
| power | at most 18 mW | 14.6 mW | ff_cold |
| bb_settle | at most 40 ns | 34.5 ns | ff_rc_high |
| cmfb_pm | at least 45 deg | 58.9 deg | ff_cold |
| lo_leak (stretch) | at most -60 dBm | -170.7 dBm | ss_rc_low |
| lna_current | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ss_rc_low, ff_cold |
| lna_gain | 10.5 to 15 dB | 11.06 dB | ff_hot_1v7 |
| first_strobe_settle | at most 0.3 mV | 0.019 mV | ff_cold |
| isw_loop_pm | at least 45 deg | 59.3 deg | ff_cold |
| bb_degeneration_pm | at least 45 deg | 57.2 deg | ss_cold_1v9 |
| bb_degeneration_cm_pm | at least 45 deg | 46.9 deg | ss_cold_1v9 |
| lna_bias_pm | at least 45 deg | 88.7 deg | ss_rc_low |
| channel_extracted | exactly 2 | 2 | every crossing |

The rows of the drawn cells' own configurations were read from the same run:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| mixer_core core_gain_db | at least 2.4 dB | 3.40 dB | ff_hot_1v7 |
| dac_array step_error_max (no mismatch) | at most 0.5 steps | 0.007 steps | ss_rc_low |

## Gain spread

The conversion gain spans 29.83 dB (ff_hot_1v7) to 33.47 dB (ss_cold_1v9) over the six crossings,
and 30.78 to 32.84 dB over tt, ss_cold and ff_hot in the sign-off run of commit e858a70. Over all
nine the spread is 3.64 dB, inside the 4 dB that release 4 allows. The BB amp's gain is a ratio of
poly resistors and moves by 0.5 dB. The LNA (11.1 to 13.9 dB) and the mixer (4.4 to 5.5 dB) carry
the rest.

## Block figures

| Crossing | LNA current (mA) | LNA gain (dB) | Switched current (uA) | Mixer gain (dB) | Switch cut-off at the pin (dBm) | BB amp gain (dB) | BB settling (ns) | DAC reference (uA) | Channel gain (dB) | Channel residual (mV) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.98 | 13.3 | 445 | 4.85 | -26.0 | 14.13 | 34.2 | 33.8 | 32.12 | 1.15 | 12.46 |
| ss_cold_1v9 | 3.03 | 13.9 | 444 | 5.36 | -27.0 | 14.39 | 32.2 | 40.3 | 33.47 | 1.32 | 13.78 |
| ff_hot_1v7 | 3.04 | 11.1 | 457 | 4.35 | -27.9 | 14.49 | 21.9 | 44.4 | 29.83 | 1.28 | 13.32 |
| ff_cold | 3.15 | 12.8 | 453 | 5.26 | -29.2 | 14.60 | 20.4 | 52.9 | 32.61 | 1.46 | 14.59 |
| ss_rc_low | 2.95 | 11.8 | 451 | 4.49 | -28.4 | 14.32 | 20.6 | 47.8 | 30.60 | 1.18 | 12.79 |
| ff_rc_high | 3.12 | 13.2 | 447 | 5.49 | -26.8 | 14.45 | 34.5 | 37.4 | 33.00 | 1.42 | 14.25 |

Every channel run calibrated to code 31 and finished in 360.0 to 360.3 ns. The DAC reference is
the tracking reference's output current, which follows the step that the DAC must make at BBOUT.

## Notes

- Nothing stopped working and no row was missed, so no block was mended for a crossing.
- At ss_hot the BB amp bench first printed 409.5 deg for bb_degeneration_cm_pm. The loop's phase
  rises by about 200 deg between 1 and 10 MHz, and the continuous phase came out one turn high.
  The bench now takes the angle at crossover in (-360, 0] before it reads the margin, and a run of
  that crossing alone (`signoff sim tb/crossings.toml bbamp --corner ss_hot --samples 0`) gives
  49.5 deg. The three corners of the sign-off run were not affected (47.1 to 49.5 deg).
- The mixer bench's LO ripple across the BB amp inputs is 0.52 and 0.54 mV peak at ff_cold and
  ss_rc_low, against 0.14 to 0.48 mV at the others. Both crossings have low R and C, which raise
  the filter's poles. The design review's bound of 0.5 mV applies at the comparator input, where
  the settle bench reads 0.013 and 0.011 mV peak at those two crossings, with the start code held
  and the LNA off.
- The release 3 record of these crossings (commit 7a234d2) gave a channel gain of 34.8 to 41.6 dB.
