# nitpick-zero

nitpick-zero is the I channel of a 902 to 928 MHz direct-conversion receiver front end on SKY130.
It takes the antenna signal at the RF pin to a differential baseband output at 28 dB or more of
conversion gain, and it cancels its own DC offset on chip. With the LNA disabled and the LO running,
a successive-approximation search sets a signed 6-bit current-steering DAC at the mixer outputs, so
LO self-mixing and the mismatch of the mixer, baseband amplifier and comparator are cancelled
together. The design carries the 1990s CMOS direct-conversion receivers to a 1.8 V process with a
single-ended LNA and the offset search moved onto the chip.

This is release 3. Every block is in transistors, and the mixer core and the DAC array are drawn,
pass DRC and LVS, and are simulated from their extracted netlists wherever a bench holds them. The
search logic runs in Icarus inside ngspice, has its own bench in Icarus and Verilator, and goes
through the OpenROAD flow on the kit's standard cells. A real-number model of the channel takes its
parameters from the extracted core. The datasheet gives the figures in full.

The release's sign-off run, `signoff run signoff/nitpick_zero.toml --release` on a clone of commit
3b2c13f (2026-12-23, 11 minutes on this machine's 8 cores), ended with this line:

```
SIGNOFF PASS nitpick_zero: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

`signoff run signoff/mixer_core.toml` and `signoff run signoff/dac_array.toml` in the same clone
ended SIGNOFF PASS too.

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

The run named "release" is the release run above. The figures are at tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low). Mismatch rows use ten
fixed-seed samples at each corner. The worst value is over the corners and samples. The sign-off table says "on the
schematic" for every analog row, because the benches hold undrawn blocks on their schematics. The
column "View" says what the figure was simulated on: "extracted core" means that the bench
simulated both drawn cells from their extraction in the same run (the channel and cal benches
print `extracted_cells`, which rows of our own hold at 2). The schematic figures beside them are in
the datasheet's electrical characteristics.

| Figure | Limit | Worst | Where | View | Run | Status |
|---|---|---|---|---|---|---|
| Residual offset after one calibration, whole channel (function_tt) | at most 10 mV | 1.14 mV | tt | extracted core | release | met |
| Residual offset after one calibration, whole channel (function) | at most 10 mV | 1.48 mV | ss_cold | extracted core | release | met |
| Conversion gain, 915 MHz to 5 MHz (conv_gain) | at least 28 dB | 34.1 dB (34.1 to 43.4) | ff_hot | extracted core | release | met |
| S11, 902 to 928 MHz (s11) | at most -8 dB | -12.7 dB | ff_hot | LNA schematic, extracted core as its load | release | met |
| LNA noise figure at 915 MHz (lna_nf) | at most 4.5 dB | 2.75 dB | ff_hot | as s11, .noise estimate | release | met |
| Residual offset, LNA re-enabled, 30 mismatch samples (residual) | at most 10 mV | 4.12 mV | ss_cold sample 2 | extracted core | release | met |
| Final code's distance from either end (trim_range) | at least 1 code | 25 codes | tt sample 3 | extracted core | release | met |
| Offset before calibration, LNA on at the reset code (pretrim, printed) | none | 42.7 mV (0.34 to 42.7) | ss_cold sample 3 | extracted core | release | printed |
| Calibration time (cal_time) | at most 400 ns | 360.3 ns | ss_cold | extracted core, logic in Icarus | release | met |
| Supply power while receiving (power) | at most 18 mW | 13.0 mW | tt | extracted core | release | met |
| BB settling to half a step (bb_settle) | at most 40 ns | 34.6 ns | ss_cold | extracted core and DAC | release | met |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 68.1 deg | tt | BB amp schematic, extracted core and DAC | release | met |
| Model gain against transistors (model_gain) | at most 1 dB | 0.16 dB | ff_hot | model, parameters from the extracted core | release | met |
| Search logic bench, Icarus (sar_bench) | 0 failures | 0 of 28151 checks | | logic and model | release | met |
| Search logic bench, Verilator (sar_verilator) | 0 failures | 0 of 28151 checks | | logic and model | release | met |
| Unknown outputs after reset (sar_reset) | 0 | 0 in 3000 samples | | logic | release | met |
| Setup slack (flow_setup) | at least 0 ns | 16.99 ns | flow's slow corner | routed logic | release | met |
| Hold slack (flow_hold) | at least 0 ns | 0.126 ns | flow's fast corner | routed logic | release | met |
| Violations after detailed routing (flow_route) | 0 | 0 | | routed logic | release | met |
| Input third-order intercept (iip3, stretch) | at least -12 dBm | -30.7 dBm (-30.7 to -23.4) | ss_cold | model | release | missed |
| LO leakage at the RF pin (lo_leak, stretch) | at most -60 dBm | -166.8 dBm | ff_hot | extracted core, no mismatch | release | met |

The run table's "Where" column gives tt for the sar and flow rows, because these commands run once
and have no process corner. The pretrim row's "Where" in the run table names tt sample 1, whose
value is 11.2 mV; the largest value is the one above.

Rows of our own, from the same run:

| Figure | Limit | Worst | Where | View | Run | Status |
|---|---|---|---|---|---|---|
| LNA current (lna_current) | 2.55 to 3.45 mA | 2.95 to 3.13 mA | ss_cold, ff_hot | schematic LNA | release | met |
| LNA current at 1.7 and 1.9 V, -40 and 85 C (lna_current_crossings) | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ff_hot at 1.9 V, -40 C | schematic LNA | release | met |
| LNA current over mismatch (lna_current_spread, printed) | 2.55 to 3.45 mA | 2.59 to 3.37 mA | ss_cold sample 2 | schematic LNA | release | printed |
| LNA gain at 915 MHz (lna_gain) | 10.5 to 15 dB | 11.36 to 13.64 dB | ff_hot | schematic LNA, extracted core as its load | release | met |
| First strobe's settling error (first_strobe_settle) | at most 0.3 mV | 0.27 mV | ss_cold | extracted core and DAC | release | met |
| LNA gate-bias loop phase margin (lna_bias_pm) | at least 45 deg | 82.6 deg | ss_cold | schematic LNA | release | met |
| Drawn cells simulated from extraction, channel and cal (channel_extracted, cal_extracted) | exactly 2 | 2 | every run | extracted core | release | met |
| Mixer core conversion gain, gate to outputs (mixer_core configuration, core_gain) | at least 4.4 dB | 5.38 dB (5.38 to 7.55) | ff_hot | extracted | `signoff run signoff/mixer_core.toml` | met |
| DAC step error against the average step, 30 mismatch samples (dac_array configuration, step_error) | at most 0.5 steps | 0.23 steps | ss_cold sample 4 | extracted | `signoff run signoff/dac_array.toml` | met |

The last two rows are from `signoff run signoff/mixer_core.toml` and `signoff run
signoff/dac_array.toml` in the release run's clone.

The iip3 stretch row is missed by 11 to 19 dB. The BB amp sets the intercept: its own IIP3 is near
0.15 V peak at its input at tt, and the 19 dB of LNA and mixer gain ahead of it bring that to -21
to -30 dBm at the pin. The model's records of linearity, spectrum and 10000 calibrations a corner
are in Model records. Its calibration record puts the decision noise of the .noise
estimate at the residual: it moves the final code by one step in 23 to 27 % of the calibrations,
and 11 of the 10000 at ss_cold end above 10 mV (largest 12.54 mV, 6.16 mV with the noise off).

The LO leakage is the LO's fundamental at the RF pin in a run without mismatch, where the
single-balanced core cancels most of it. With mismatch the cal bench prints up to -145.8 dBm
(`lo_pin_dbm`). Neither models substrate, package or bond-wire coupling. The design review's own
bounds are checked by `tests/review_figures.py` (bias currents, switched current, LO ripple,
saturation margins, and the noise estimate at the comparator, which misses its budget and is
listed). The crossings are recorded in Crossings.

The pending list, `signoff/pending`, which CI prints, holds no row, cell or fault of the
specification. Our own misses there:
- The calibration-path noise estimate (calnoise, .noise) is 3.3 to 7.1 mV at 3 sigma at the
  comparator input, against the plan's 1.5 mV term, with the model's calibration record above. It
  rose from 2.4 to 3.9 mV with the rebuilt LNA bias, whose fast gate-bias node carries its driver's
  noise at the LO frequency to the stand-in sink. Filtering that node brings the estimate back but
  breaks the first strobe's settling; the attempts are in Design failures, section LNA.
- The shift when the LNA is re-enabled (`lna_shift_mv` of the cal bench) is -0.29 to 1.11 mV over
  the 21 samples whose final code lies two or more codes from the reset code, against the plan's
  1.0 mV term (ss_cold sample 8).
- The BB amp's saturation margin with +-150 mV across the mixer outputs, a mis-stated case.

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
so the baseband has nearly a whole period to settle. The comparator clock is gated off after the
sixth strobe. On the eighth edge after capture the last bit is registered, the half step moves to
the P side, DONE rises and the LNA returns. CAL_EN to DONE is 320 to 360 ns.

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

The mixer core and the DAC array are drawn by `layout/draw.py`, a klayout.db script that `make gds`
runs into `build/gds/`. Each cell has its own configuration of kind analog: zero DRC errors in the
kit's KLayout deck and in Magic, an LVS match by Magic and netgen, and the extracted netlist (wiring
capacitance) simulated at the three corners in a short bench of the block alone. The sign-off
configuration gives both cells their layout key, so every bench that holds one of them (channel,
cal, settle and bbamp hold both, lna holds the mixer core as its load) simulates the netlists
extracted in the same run, and a missing layout fails the run. The
estimated wire loads in `rx_i` stay: they stand for the routes between blocks, which are not drawn.

| Cell | Size | Configuration | Row on the block |
|---|---|---|---|
| `mixer_core` | 28.7 x 21.9 um | `signoff/mixer_core.toml` | core_gain, 5 MHz conversion gain from the Gm gate |
| `dac_array` | 113.7 x 66.1 um | `signoff/dac_array.toml` | step_error, worst step against the average step over 64 codes, mismatch run |

![mixer_core](doc/figures/mixer_core.png)

In the mixer core the six Gm units are fingers of one diffusion with a dummy at each end. The
switch pair and the PMOS loads are each split into halves and laid as cross-coupled quads, common
centroid and mirror-symmetric about the vertical axis, with a dummy above and below every half. The
halves keep the schematic's finger widths (at least 7 um), because the kit's models are binned by
width and narrower fingers stop tracking the Gm bias replica. OUTP and OUTN run as a mirror pair on
met2 either side of the axis and swap at each quad, so both have the same length and the same
coupling to LOP and LON (0.28 and 0.25 fF to their own LO net, read from the extracted netlist
of a `signoff run signoff/mixer_core.toml` made while the cell was drawn). Each Gm unit has three
contact columns of its own on its source, because Magic's resistance extraction charged a single
shared column 3.8 ohm for the six sources and took switched current and gain with it. The sign-off
runs extract wiring capacitance only; a run with resistance as well (`parasitics = "rc"` in a
scratch copy) gave core_gain 0.16 to 0.37 dB under the capacitance-only figures. Most of that
comes from the bench's bias diode, which has no source resistance to match the units'. Design failures, section Layout, gives the figures and their runs.

![dac_array](doc/figures/dac_array.png)

The DAC array holds 72 unit places in a 9 by 8 core inside a ring of dummies. Every segment of two
or more units, and the half-step cell's two units, is placed in pairs that are point-symmetric
about the centre. The one-unit LSB sits in a place next to the centre with a dummy in its mirror
place. One met2 track a row carries VB and eight more carry the segment nodes to vertical buses on
the right, beside the switch pairs. `layout/centroid.py` extracts the drawn GDS, gives each unit to
its segment through the switch that its node reaches, and fails unless every segment's centroid is
within 0.01 um of the array's centre (the LSB within one place). CI runs it on the drawn array.
A p-tap column beside the switch pairs, beyond the OUTN line, ties the switch bodies to VSS, so
every point of a switch diffusion lies within 1.95 um of a tap. Neither DRC deck runs a latch-up
rule, so that distance is not checked by a tool.

The pictures are made by `make pictures` (`layout/picture.py`) from the GDS that `make gds` draws.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: bias, lna, mixer_core, mixer, lo_limiter, bbamp, comparator, dac_array, offset_dac, logic_buf, and rx_i, which only wires them |
| `rtl/sar_cal.sv` | the search logic |
| `model/` | the channel's real-number model (`rx_i_model.sv`), its tone and calibration benches, the `model` bench that takes the parameters from the transistors (`characterise.py`, with its block decks in `model/decks/`), and the long records (`records.py`) |
| `flow/` | the OpenROAD flow's configuration and constraints for the search logic, the timing script for its slow and fast corners, and the script that reads the slacks and routing violations |
| `layout/` | the drawing script of the two drawn cells, the DAC centroid check, and the script that makes the pictures |
| `tb/` | benches (plain ngspice decks), the measurement scripts that read their waveforms, the crossings configuration, and the search logic's bench and reset test (`tb/sar/`) |
| `tests/` | Icarus tests of the search logic, tests of the measurement, model, flow and plot readers on the inputs in `tests/cases/`, the netlist and centroid checks, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures met on the way, the crossings record, the model records, and the plots with their script (`doc/plots.py`) |

## Running

The project needs these tools on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), and Icarus Verilog 13 with libvvp.
- Verilator 5, for the search logic's bench and the model records.
- Yosys with its built-in read_slang, OpenROAD, and the OpenROAD flow scripts at `$FLOW_HOME`.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff` runs for DRC, LVS and extraction.
- Python 3 with NumPy and the klayout module, and matplotlib for `make plots` only.

| Command | What it does |
|---|---|
| `make sim` | the channel bench at typical: one calibration, the residual window and a 915 MHz tone |
| `make test` | builds the logic, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs the project's own tests. It fails unless every run ends SIGNOFF PASS or SIGNOFF OPEN |
| `make test-sar` | the Icarus tests of the search logic only |
| `make flow` | the search logic through the flow into `build/flow`, timed at the slow and fast corners |
| `make gds` | draws the mixer core and the DAC array into `build/gds/` |
| `make pictures` | remakes the layout pictures in `doc/figures/` |
| `make plots` | remakes the datasheet's plots in `doc/figures/` from a sign-off run's folder (`PLOTS_RUN`) and a schematic run of the channel and cal benches (`PLOTS_SCHEMATIC`) |
| `make model-parameters` | the `model` bench at tt, ss_cold and ff_hot into `build/model_parameters` |
| `make model-records` | the model's linearity, spectrum and calibration records from those parameters (or from another run's, with `MODEL_RUN`), outside CI |
| `make crossings` | each block's shortest bench and the channel at the six crossings of `tb/crossings.toml`, outside CI |

`signoff sim signoff/nitpick_zero.toml BENCH --corner tt` runs one bench at one corner. The benches
are `lna`, `mixer`, `bbamp`, `calnoise`, `settle`, `channel`, `cal` and `model`, the commands `sar`
and `flow`, and the drawn cells' own `mixer_core` and `dac_array` in their configurations. The
`mixer` and `calnoise` benches carry no row, so `signoff run` does not run them;
`tests/review_figures.py` runs them for the design review's bounds. The `model` bench fails unless
the run's netlist holds the drawn cells as extracted, so it cannot run with `--schematic`.

Four planted faults are checked by `signoff run`, each a patch that the run applies to a copy:
- `tests/faults/bbamp_pair_length.patch`: an input pair of the BB amp at ten times its length,
  caught by bb_settle.
- `tests/faults/lna_load_width.patch`: the LNA load at twice its width, which costs 5.9 dB of LNA
  gain. The channel still meets conv_gain and the model follows the same cell, so the row of our
  own on the LNA gain (lna_gain) catches it.
- `tests/faults/sar_mux_polarity.patch`: the search logic drives the bit under decision from the
  inverted comparator output, caught by sar_bench.
- `tests/faults/dac_unit_gate.patch`: DAC units whose gates the drawing script ties to VSS, caught
  by the DAC array's LVS in its own configuration.
