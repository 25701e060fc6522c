# Divider input range

The LO divider is two CML latches in a loop, clocked by the LO2 through its coupling capacitors.
Its input range in the plan is 1.7 to 2.0 GHz and 0.3 to 1.2 V peak differential at ss_cold and
ff_hot, and the divider runs free when no LO2 drives it. This record checks that over that range
a free-running divider locks to the LO2 and drives the mixers in quadrature.

## How it was run

The lo_divider_range bench holds the divider with both mixers as loads, as the lo_divider bench
does, on the schematic divider and the extracted mixer core. Each run starts from the operating
point with no LO2, so the divider runs free. The LO2 arrives at 150 ns from two 50 ohm generators
in antiphase, and the run ends at 500 ns.

- A point locks when, from some rising edge of I to the end of the run, every output period
  lasts one period of half the LO2 within 1 %, Q lags I by 90 deg within 2 deg, and each period's
  differential peak lies within 10 % of the final one. The lock time is taken from the LO2's
  arrival.
- The quadrature error is read by a one-bin DFT at half the LO2 over whole periods of the last
  100 ns. The run has no mismatch, so it shows that quadrature holds over the range; the
  divider_quadrature_mismatch row of the sign-off judges it over mismatch.
- The swing is the peak-to-peak level of IP, single-ended, over the last 100 ns.

The points are the ends of the input range and of the band (1804 and 1856 MHz) at four levels.
The record was made at commit 2a57b9a by

    make divider-range DIVIDER_RANGE_JOBS=1

which runs `signoff sim signoff/nitpick_zero.toml lo_divider_range --corner ss_cold,ff_hot` with
`--at f_lo2=1.7e9,1.804e9,1.856e9,2.0e9 --at lo2_peak=0.3,0.6,0.9,1.2` one point at a time (the
target runs two at once by default). The 32 runs took 2725 s, about 85 s a point on a shared
machine.

## Results

Every point locks, within 1.31 ns of the LO2's arrival.

| Corner | LO2 (MHz) | LO2 (V peak diff.) | Locks | Lock after the LO2 (ns) | Quadrature error (deg) | Swing (V) | Output (MHz) |
|---|---|---|---|---|---|---|---|
| ss_cold | 1700 | 0.3 | yes | 0.72 | 3.8e-05 | 0.640 | 850.0 |
| ss_cold | 1700 | 0.6 | yes | 0.72 | 8.8e-05 | 0.700 | 850.0 |
| ss_cold | 1700 | 0.9 | yes | 0.72 | 1.0e-04 | 0.675 | 850.0 |
| ss_cold | 1700 | 1.2 | yes | 0.73 | 1.0e-04 | 0.669 | 850.0 |
| ss_cold | 1804 | 0.3 | yes | 0.68 | 1.9e-05 | 0.637 | 902.0 |
| ss_cold | 1804 | 0.6 | yes | 0.69 | 1.4e-05 | 0.695 | 902.0 |
| ss_cold | 1804 | 0.9 | yes | 0.69 | 5.4e-05 | 0.681 | 902.0 |
| ss_cold | 1804 | 1.2 | yes | 0.70 | 1.4e-05 | 0.676 | 902.0 |
| ss_cold | 1856 | 0.3 | yes | 0.67 | 2.5e-05 | 0.635 | 928.0 |
| ss_cold | 1856 | 0.6 | yes | 0.67 | 2.6e-05 | 0.696 | 928.0 |
| ss_cold | 1856 | 0.9 | yes | 0.67 | 3.4e-05 | 0.683 | 928.0 |
| ss_cold | 1856 | 1.2 | yes | 0.68 | 1.6e-04 | 0.679 | 928.0 |
| ss_cold | 2000 | 0.3 | yes | 0.63 | 2.5e-05 | 0.628 | 1000.0 |
| ss_cold | 2000 | 0.6 | yes | 0.63 | 6.0e-05 | 0.697 | 1000.0 |
| ss_cold | 2000 | 0.9 | yes | 0.63 | 5.3e-05 | 0.685 | 1000.0 |
| ss_cold | 2000 | 1.2 | yes | 0.64 | 5.7e-05 | 0.684 | 1000.0 |
| ff_hot | 1700 | 0.3 | yes | 1.30 | 4.8e-05 | 0.495 | 850.0 |
| ff_hot | 1700 | 0.6 | yes | 1.31 | 4.9e-05 | 0.598 | 850.0 |
| ff_hot | 1700 | 0.9 | yes | 1.31 | 3.1e-05 | 0.618 | 850.0 |
| ff_hot | 1700 | 1.2 | yes | 1.31 | 3.9e-05 | 0.605 | 850.0 |
| ff_hot | 1804 | 0.3 | yes | 1.24 | 2.3e-05 | 0.494 | 902.0 |
| ff_hot | 1804 | 0.6 | yes | 1.24 | 2.1e-05 | 0.594 | 902.0 |
| ff_hot | 1804 | 0.9 | yes | 1.24 | 3.1e-05 | 0.614 | 902.0 |
| ff_hot | 1804 | 1.2 | yes | 1.24 | 1.5e-04 | 0.601 | 902.0 |
| ff_hot | 1856 | 0.3 | yes | 1.20 | 9.7e-06 | 0.492 | 928.0 |
| ff_hot | 1856 | 0.6 | yes | 1.21 | 1.8e-05 | 0.591 | 928.0 |
| ff_hot | 1856 | 0.9 | yes | 1.21 | 4.9e-05 | 0.611 | 928.0 |
| ff_hot | 1856 | 1.2 | yes | 1.21 | 1.1e-05 | 0.599 | 928.0 |
| ff_hot | 2000 | 0.3 | yes | 1.12 | 2.2e-05 | 0.489 | 1000.0 |
| ff_hot | 2000 | 0.6 | yes | 1.13 | 2.4e-05 | 0.582 | 1000.0 |
| ff_hot | 2000 | 0.9 | yes | 1.13 | 3.6e-05 | 0.601 | 1000.0 |
| ff_hot | 2000 | 1.2 | yes | 1.13 | 3.2e-05 | 0.590 | 1000.0 |

## Running free

Before the LO2 arrives the divider oscillates at 2352 MHz with 0.369 V of single-ended swing at
ss_cold, and at 2833 MHz with 0.166 V at ff_hot. An LO2 of 0.3 V at 2.0 GHz, the case that the
design review left unworked, takes it over within 0.63 ns at ss_cold and 1.12 ns at ff_hot, and
no point keeps any trace of the free-running frequency.

## Notes

- At 0.3 V the swing falls to 0.49 V at ff_hot (0.58 to 0.62 V at the higher levels) and to
  0.63 to 0.64 V at ss_cold (0.67 to 0.70 V). The high level and common mode at the mixer's switch
  gates are judged only at the 0.6 V LO2 of the lo_divider bench, so these swings are recorded and
  not judged.
- The input range above 2.0 GHz and below 1.7 GHz was not run.
