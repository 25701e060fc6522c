# Crossings

The sign-off run judges the channel at tt, ss_cold and ff_hot. Before the corners count as closed,
we ran each block's shortest bench, and the whole channel, once at the crossings that the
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

The run: `make crossings` on 2026-12-23 at 02:54 UTC, on the circuits of commit 7a234d2, which
calls `signoff sim tb/crossings.toml lna mixer mixer_core bbamp dac_array settle channel --corner
ss_hot,ss_cold_1v9,ff_hot_1v7,ff_cold,ss_rc_low,ff_rc_high --samples 0`. Mismatch rows were left
out (`--samples 0`), so the cal bench did not run; the channel bench carries the residual at each
crossing without mismatch.

## Rows

Every row that the benches carry was met at every crossing.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function (channel residual) | at most 10 mV | 1.29 mV | ss_hot |
| conv_gain | at least 28 dB | 34.8 dB | ff_hot_1v7 |
| s11 | at most -8 dB | -12.2 dB | ff_hot_1v7 |
| lna_nf (.noise estimate) | at most 4.5 dB | 2.88 dB | ff_hot_1v7 |
| cal_time | at most 400 ns | 360.3 ns | ss_rc_low |
| power | at most 18 mW | 14.0 mW | ff_rc_high |
| bb_settle | at most 40 ns | 36.7 ns | ss_hot |
| cmfb_pm | at least 45 deg | 65.9 deg | ff_cold |
| lo_leak (stretch) | at most -60 dBm | -157.0 dBm | ff_rc_high |
| lna_current | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ss_rc_low, ff_cold |
| first_strobe_settle | at most 0.3 mV | 0.22 mV | ss_rc_low |
| lna_bias_pm | at least 45 deg | 79.6 deg | ff_cold |
| channel_extracted | exactly 2 | 2 | every crossing |

The rows of the drawn cells' own configurations were read from the same run:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| mixer_core core_gain_db | at least 4.4 dB | 5.28 dB | ss_cold_1v9 |
| dac_array step_error_max (no mismatch) | at most 0.5 steps | 0.007 steps | ss_rc_low |

## Block figures

| Crossing | LNA current (mA) | LNA gain (dB) | Switched current (uA) | Mixer gain (dB) | BB settling (ns) | BB saturation margin (mV) | DAC full scale (uA) | Channel gain (dB) | Channel residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.98 | 13.2 | 145 | 6.7 | 36.7 | 101 | 72.4 | 39.8 | 1.29 |
| ss_cold_1v9 | 3.03 | 13.8 | 161 | 6.0 | 31.0 | 139 | 71.6 | 41.6 | 1.02 |
| ff_hot_1v7 | 3.04 | 11.0 | 145 | 6.5 | 25.6 | 64 | 79.0 | 34.8 | 0.99 |
| ff_cold | 3.15 | 12.7 | 164 | 6.2 | 20.3 | 81 | 80.2 | 38.3 | 0.82 |
| ss_rc_low | 2.95 | 11.9 | 163 | 8.3 | 25.5 | 61 | 71.4 | 39.2 | 1.02 |
| ff_rc_high | 3.12 | 13.1 | 143 | 5.0 | 32.6 | 114 | 79.2 | 38.2 | 1.11 |

Every channel run calibrated to code 31 and finished in 360.0 to 360.3 ns.

## Notes

- Nothing stopped working and no row was missed, so no block was mended for a crossing. The LNA
  current at 1.7 and 1.9 V and at -40 and 85 C is held at every sign-off corner by the row
  lna_current_crossings.
- The mixer bench's LO ripple across the BB amp inputs is 0.69 and 0.71 mV peak at ff_cold and
  ss_rc_low, against 0.29 to 0.60 mV at the others. Both crossings have low R and C, which raise
  the filter's poles. The design review's bound of 0.5 mV applies at the comparator input, where
  the settle bench reads 0.31 and 0.28 mV peak at those two crossings (0.08 to 0.17 mV at the
  others), with the start code held and the LNA off.
