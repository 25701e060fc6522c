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

The run: `make crossings` on 2026-12-23 from 18:47 to 18:53 UTC, on the circuits of commit
c2691f7 (release 4), which calls `signoff sim tb/crossings.toml lna mixer mixer_core bbamp
dac_array settle channel --corner ss_hot,ss_cold_1v9,ff_hot_1v7,ff_cold,ss_rc_low,ff_rc_high
--samples 0`. Mismatch rows were left out (`--samples 0`), so the cal and gain benches did not
run. The channel bench carries the residual at each crossing without mismatch.

## Rows

Every row that the benches carry was met at every crossing.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function (channel residual) | at most 10 mV | 1.38 mV | ff_cold |
| conv_gain | at least 28 dB | 29.15 dB | ff_hot_1v7 |
| s11 | at most -8 dB | -12.5 dB | ff_rc_high |
| lna_nf (.noise estimate) | at most 4.5 dB | 3.28 dB | ff_hot_1v7 |
| cal_time | at most 400 ns | 360.3 ns | ss_rc_low |
| power | at most 18 mW | 14.1 mW | ff_cold |
| bb_settle | at most 40 ns | 29.8 ns | ff_rc_high |
| cmfb_pm | at least 45 deg | 57.1 deg | ff_cold |
| lo_leak (stretch) | at most -60 dBm | -170.7 dBm | ss_rc_low |
| lna_current | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ss_rc_low, ff_cold |
| lna_gain | 10.5 to 15 dB | 11.06 dB | ff_hot_1v7 |
| first_strobe_settle | at most 0.3 mV | 0.018 mV | ff_cold |
| isw_loop_pm | at least 45 deg | 59.5 deg | ff_cold |
| bb_degeneration_pm | at least 45 deg | 61.0 deg | ss_cold_1v9 |
| bb_degeneration_cm_pm | at least 45 deg | 50.1 deg | ss_cold_1v9 |
| lna_bias_pm | at least 45 deg | 88.7 deg | ss_rc_low |
| channel_extracted | exactly 2 | 2 | every crossing |

The rows of the drawn cells' own configurations were read from the same run:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| mixer_core core_gain_db | at least 2.4 dB | 3.40 dB | ff_hot_1v7 |
| dac_array step_error_max (no mismatch) | at most 0.5 steps | 0.007 steps | ss_rc_low |

## Gain spread

The conversion gain spans 29.15 dB (ff_hot_1v7) to 33.11 dB (ss_cold_1v9) over the six crossings,
and 30.07 to 32.49 dB over tt, ss_cold and ff_hot in the sign-off run of commit c2691f7. Over all
nine the spread is 3.96 dB, inside the 4 dB that release 4 allows. The BB amp's gain is a ratio of
poly resistors and moves by 0.5 dB. The LNA (11.1 to 13.9 dB) and the mixer (4.4 to 5.6 dB) carry
the rest.

## Block figures

| Crossing | LNA current (mA) | LNA gain (dB) | Switched current (uA) | Mixer gain (dB) | Switch cut-off at the pin (dBm) | BB amp gain (dB) | BB settling (ns) | DAC reference (uA) | Channel gain (dB) | Channel residual (mV) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.98 | 13.3 | 445 | 4.92 | -26.0 | 13.64 | 29.4 | 33.8 | 31.69 | 1.09 | 12.08 |
| ss_cold_1v9 | 3.03 | 13.9 | 444 | 5.42 | -27.0 | 13.97 | 27.6 | 40.3 | 33.11 | 1.26 | 13.37 |
| ff_hot_1v7 | 3.04 | 11.1 | 457 | 4.37 | -27.9 | 13.80 | 20.2 | 44.4 | 29.15 | 1.18 | 12.92 |
| ff_cold | 3.15 | 12.8 | 453 | 5.28 | -29.2 | 14.10 | 19.8 | 52.9 | 32.13 | 1.38 | 14.15 |
| ss_rc_low | 2.95 | 11.8 | 451 | 4.52 | -28.4 | 13.88 | 19.9 | 47.8 | 30.18 | 1.12 | 12.42 |
| ff_rc_high | 3.12 | 13.2 | 447 | 5.55 | -26.8 | 13.82 | 29.8 | 37.4 | 32.43 | 1.32 | 13.81 |

Every channel run calibrated to code 31 and finished in 360.0 to 360.3 ns. The DAC reference is
the tracking reference's output current, which follows the step that the DAC must make at BBOUT.

## Notes

- Nothing stopped working and no row was missed, so no block was mended for a crossing.
- The mixer bench's LO ripple across the BB amp inputs is 0.52 and 0.53 mV peak at ff_cold and
  ss_rc_low, against 0.14 to 0.48 mV at the others. Both crossings have low R and C, which raise
  the filter's poles. The design review's bound of 0.5 mV applies at the comparator input, where
  the settle bench reads 0.012 and 0.010 mV peak at those two crossings, with the start code held
  and the LNA off.
- The release 3 record of these crossings (commit 7a234d2) gave a channel gain of 34.8 to 41.6 dB.
