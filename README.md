# nitpick-zero

nitpick-zero is the I channel of a 902 to 928 MHz direct-conversion receiver front end on SKY130.
It takes the antenna signal at the RF pin to a differential baseband output at 28 dB or more of
conversion gain, and it cancels its own DC offset on chip. With the LNA disabled and the LO running,
a successive-approximation search sets a signed 6-bit current-steering DAC at the mixer outputs, so
LO self-mixing and the mismatch of the mixer, baseband amplifier and comparator are cancelled
together. The design carries the 1990s CMOS direct-conversion receivers to a 1.8 V process with a
single-ended LNA and the offset search moved onto the chip.

This is the first cut (release 1): every block is in transistors on the schematic, the search logic
runs in Icarus inside ngspice, and the channel calibrates and converts at every corner. No block is
drawn yet.

## Block diagram

```
 RF pin -- Cdc -- Lg -- pad --+-- LNA --Cc--+-- mixer core --+-- C1 -- R2 --+-- C2 -- BB amp --+-- BBOUT_P/N
 (50 ohm)               Ls ---+   ^ EN      |   ^ LO         |              |                  |
                        (board)   |         |   |            +-- offset DAC |                  +-- comparator
                                  |         |  LO limiter <-- LO_P/N                                    |
                   bias cell <-- IBIAS      +-- Gm replica bias and bleed                               v
                                  +------------------------------------------------ SAR search <-- CLK, CAL_EN
                                                                                     CODE[5:0], DONE
```

## Results

From the sign-off run on the schematic (`signoff run signoff/nitpick_zero.toml`, the run that
`make test` makes), at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, R and C high) and ff_hot (1.9 V,
85 C, R and C low). Mismatch rows use ten fixed-seed samples at each corner. Worst value over the
corners and samples.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual offset after one calibration, whole channel (function_tt) | at most 10 mV | 1.34 mV | tt | met, schematic |
| Residual offset after one calibration, whole channel (function) | at most 10 mV | 1.79 mV | ss_cold | met, schematic |
| Conversion gain, 915 MHz to 5 MHz (conv_gain) | at least 28 dB | 34.5 dB (34.5 to 43.6) | ff_hot | met on the schematic; the row binds the extracted core, pending |
| S11, 902 to 928 MHz (s11) | at most -8 dB | -13.0 dB | ff_hot | met, schematic |
| LNA noise figure at 915 MHz (lna_nf) | at most 4.5 dB | 2.68 dB | ff_hot | met, .noise estimate |
| Residual offset, LNA re-enabled, 30 mismatch samples (residual) | at most 10 mV | 4.36 mV | ss_cold sample 8 | met on the schematic; the row binds the extracted core, pending |
| Final code's distance from either end (trim_range) | at least 1 code | 28 codes | tt sample 2 | met, schematic |
| Offset before calibration (pretrim, printed) | none | 26.8 mV (0.6 to 26.8) | | printed |
| Calibration time (cal_time) | at most 400 ns | 360.3 ns | ss_cold | met, transistors and logic |
| Supply power while receiving (power) | at most 18 mW | 12.1 mW | tt | met, schematic |
| BB settling to half a step (bb_settle) | at most 40 ns | 34.5 ns | ss_cold | met, schematic |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 68.1 deg | tt | met, schematic |
| LO leakage at the RF pin (lo_leak, stretch) | at most -60 dBm | below -195 dBm | all | met, schematic without mismatch |
| Model gain against transistors (model_gain), IIP3 (iip3, stretch) | 1 dB, -12 dBm | | | pending: no model yet |
| Logic bench, Verilator, reset test (sar_*) | 0 | | | pending: not built yet |
| Flow slack and routing (flow_*) | 0 | | | pending: not built yet |

The run: the CI script on a clean clone of the first-cut commit (921e59d), `make test`, 778 s of
wall time on this machine's 8 cores. The LO leakage is the LO's fundamental at the RF pin in a run
without mismatch, where the single-balanced core cancels it. With mismatch the cal bench prints up to
-145 dBm (`lo_pin_dbm`). Neither models substrate, package or bond-wire coupling. The design review's own bounds are checked by
`tests/review_figures.py` (bias currents, switched current, LO ripple, saturation margins, and the
noise estimate at the comparator, which misses its budget and is listed).

Pending rows and parts are listed in `signoff/pending`, which CI prints.

## Interface

| Pin | Condition |
|---|---|
| RFG, RFS | LNA gate and source pads. On the board: 100 pF DC block, Lg 25 nH (Q 30) to RFG, Ls 2 nH (Q 20) from RFS to ground; 0.25 pF of pad and ESD at RFG. Source 50 ohm |
| LO_P, LO_N | 910 MHz sine, 0.6 V peak differential from 2 x 50 ohm, AC-coupled inside |
| BBOUT_P, BBOUT_N | differential baseband, common mode about 1.1 V, gain 10 from the mixer outputs. Load at most 1 pF a side to ground and at least 100 kohm across |
| CLK | 25 MHz, 0 to VDD, 200 ps edges, through 50 ohm |
| CAL_EN | a rise starts one calibration; asynchronous to CLK |
| RST_N | asynchronous reset, active low |
| DONE, CODE5..CODE0 | calibration done and the final DAC code, CMOS outputs for 0.2 pF |
| IBIAS | 20 uA into the pin from the chip's reference |
| VDD, VSS | 1.8 V (1.7 to 1.9 V) |

## Calibration

CAL_EN is synchronised by two flops on CLK. The second flop's output turns the LNA off and applies
code 100000 with the half step at once. The comparator strobes on the next six rising edges, one bit
each, MSB first. Each decision drives its bit through a mux straight away while the next bit is set,
so the baseband has nearly a whole period to settle. On the eighth edge after capture the last bit
is registered, the half step is removed, DONE rises, the LNA returns and the comparator clock
stops. CAL_EN to DONE is 320 to 360 ns.

The DAC's differential current is (2 code - 63) units, so every code draws the same common-mode
current. One step is two units. The half-step cell sits on the N side during the search and on the
P side after it, so the residual lies within half a step.

## Blocks

| Block | Cell | Ports |
|---|---|---|
| Bias | `bias` | IBIAS I_LNA I_MIX I_LO I_BB I_DAC VDD VSS |
| LNA | `lna` | G S OUT EN IBIAS VDD VSS |
| Mixer core | `mixer_core` | RF SW LOP LON OUTP OUTN VDD VSS |
| Mixer | `mixer` | IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS |
| LO limiter | `lo_limiter` | INP INN OUTP OUTN IBIAS VDD VSS |
| BB amp | `bbamp` | INP INN OUTP OUTN IBIAS VDD VSS |
| Comparator | `comparator` | INP INN CLK OUTP OUTN VDD VSS |
| DAC array | `dac_array` | OUTP OUTN B0..B5 BB0..BB5 H HB VB VDD VSS |
| Offset DAC | `offset_dac` | OUTP OUTN CODE5..CODE0 HALF IBIAS VDD VSS |
| Logic buffer | `logic_buf` | A Y VDD VSS |
| Search logic | `sar_cal` | clk rst_n cal_en cmp, code[5:0] half lna_en cmp_clk_en cmp_clk done |
| Top | `rx_i` | RFG RFS LO_P LO_N BBOUT_P BBOUT_N CLK CAL_EN RST_N DONE CODE5..CODE0 IBIAS VDD VSS |

The mixer has two output pairs: DACP/DACN are the core's load nodes, where the offset DAC sinks its
current ahead of the filter, and OUTP/OUTN are the filtered outputs to the BB amp. The search logic
gates the comparator clock itself (`cmp_clk`, a latch-based gate), so the comparator cell takes a
plain clock. The logic's outputs reach the analog blocks through bridges with 100 ps edges into
transistor inverters, and every logic input and output pin has a `logic_buf`.

## Layout

Nothing is drawn yet. The conversion gain and residual offset rows are bound to the extracted core.
Once the mixer core and the DAC array are drawn, each gets a configuration of kind analog (DRC, LVS,
extraction), and the channel and cal benches simulate the netlists extracted in the same run and
fail if these are missing. Until then every figure is from the schematic and says so.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: bias, lna, mixer_core, mixer, lo_limiter, bbamp, comparator, dac_array, offset_dac, logic_buf, and rx_i, which only wires them |
| `rtl/sar_cal.sv` | the search logic |
| `tb/` | benches (plain ngspice decks) and the measurement scripts that read their waveforms |
| `tests/` | Icarus tests of the search logic and tests of the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met on the way |

## Running

The project needs these tools on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), and Icarus Verilog 13 with libvvp.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3 with NumPy.

| Command | What it does |
|---|---|
| `make sim` | the channel bench at typical: one calibration, the residual window and a 915 MHz tone |
| `make test` | builds the logic, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs the project's own tests. It fails on SIGNOFF FAIL |
| `make test-sar` | the Icarus tests of the search logic only |

`signoff sim signoff/nitpick_zero.toml BENCH --corner tt` runs one bench at one corner. The benches
are `lna`, `mixer`, `bbamp`, `calnoise`, `channel` and `cal`. The `mixer` and `calnoise` benches
carry no row, so `signoff run` does not run them.
