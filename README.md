# nitpick-zero

nitpick-zero is the I channel of a 902 to 928 MHz direct-conversion receiver front end on SKY130.
It takes the antenna signal at the RF pin to a differential baseband output at 28 dB or more of
conversion gain, and it cancels its own DC offset on chip. With the LNA disabled and the LO running,
a successive-approximation search sets a signed 6-bit current-steering DAC at the mixer outputs, so
LO self-mixing and the mismatch of the mixer, baseband amplifier and comparator are cancelled
together. The design carries the 1990s CMOS direct-conversion receivers to a 1.8 V process with a
single-ended LNA and the offset search moved onto the chip.

This is release 2. Every block is in transistors, the search logic runs in Icarus inside ngspice,
and the mixer core and the DAC array are drawn, pass DRC and LVS, and are simulated from their
extracted netlists wherever a bench holds them. The corners, the mismatch run and the crossings are
closed on that basis.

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

From the sign-off run (`signoff run signoff/nitpick_zero.toml`, the run that `make test` makes) of
the CI script on a clean clone of commit 7a234d2, 924 s of wall time on this machine's 8 cores, at
tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low).
Mismatch rows use ten fixed-seed samples at each corner. Worst value over the corners and samples.

The column "Netlist" says which netlists the bench simulated. "Extracted core" means that the run
simulated both drawn cells from their extraction: the channel and cal post-scripts read the run's
cell list and print `extracted_cells`, which rows of our own hold at 2. The sign-off table itself
still says "on the schematic" for these rows, because the other cells of the bench are schematic.

| Figure | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Residual offset after one calibration, whole channel (function_tt) | at most 10 mV | 1.05 mV | tt | extracted core | met |
| Residual offset after one calibration, whole channel (function) | at most 10 mV | 1.34 mV | ss_cold | extracted core | met |
| Conversion gain, 915 MHz to 5 MHz (conv_gain) | at least 28 dB | 34.1 dB (34.1 to 43.4) | ff_hot | extracted core | met |
| S11, 902 to 928 MHz (s11) | at most -8 dB | -12.7 dB | ff_hot | schematic LNA, extracted core as its load | met |
| LNA noise figure at 915 MHz (lna_nf) | at most 4.5 dB | 2.75 dB | ff_hot | as s11, .noise estimate | met |
| Residual offset, LNA re-enabled, 30 mismatch samples (residual) | at most 10 mV | 3.72 mV | ss_cold sample 2 | extracted core | met |
| Final code's distance from either end (trim_range) | at least 1 code | 24 codes | ff_hot sample 3 | extracted core | met |
| Offset before calibration, LNA on at the reset code (pretrim, printed) | none | 43.1 mV (0.4 to 43.1) | tt sample 1 | extracted core | printed |
| Calibration time (cal_time) | at most 400 ns | 360.3 ns | ss_cold | extracted core, logic in Icarus | met |
| Supply power while receiving (power) | at most 18 mW | 13.0 mW | tt | extracted core | met |
| BB settling to half a step (bb_settle) | at most 40 ns | 34.6 ns | ss_cold | extracted core and DAC | met |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 68.1 deg | tt | schematic BB amp | met |
| LO leakage at the RF pin (lo_leak, stretch) | at most -60 dBm | -162.3 dBm | ff_hot | extracted core, no mismatch | met |
| Model gain against transistors (model_gain), IIP3 (iip3, stretch) | 1 dB, -12 dBm | | | | pending: no model yet |
| Logic bench, Verilator, reset test (sar_*) | 0 | | | | pending: not built yet |
| Flow slack and routing (flow_*) | 0 | | | | pending: not built yet |

Rows of our own, from the same run:

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| LNA current (lna_current) | 2.55 to 3.45 mA | 2.95 to 3.13 mA | ss_cold, ff_hot | met |
| LNA current at 1.7 and 1.9 V, -40 and 85 C (lna_current_crossings) | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ff_hot at 1.9 V, -40 C | met |
| LNA current over mismatch (lna_current_spread, printed) | 2.55 to 3.45 mA | 2.59 to 3.37 mA | ss_cold sample 2, ff_hot sample 5 | printed |
| First strobe's settling error (first_strobe_settle) | at most 0.3 mV | 0.27 mV | ss_cold | met |
| LNA gate-bias loop phase margin (lna_bias_pm) | at least 45 deg | 82.6 deg | ss_cold | met |
| Drawn cells simulated from extraction, channel and cal (channel_extracted, cal_extracted) | exactly 2 | 2 | every run | met |
| Mixer core conversion gain, gate to outputs (mixer_core configuration, core_gain) | at least 4.4 dB | 5.38 dB (5.38 to 7.56) | ff_hot | met, extracted |
| DAC step error against the average step, 30 mismatch samples (dac_array configuration, step_error) | at most 0.5 steps | 0.23 steps | ss_cold sample 4 | met, extracted |

The LO leakage is the LO's fundamental at the RF pin in a run without mismatch, where the
single-balanced core cancels most of it. With mismatch the cal bench prints up to -145.5 dBm
(`lo_pin_dbm`). Neither models substrate, package or bond-wire coupling. The design review's own
bounds are checked by `tests/review_figures.py` (bias currents, switched current, LO ripple,
saturation margins, and the noise estimate at the comparator, which misses its budget and is
listed). The crossings are recorded in `doc/crossings.md`.

Pending rows and parts are listed in `signoff/pending`, which CI prints. Our own misses there:
- The calibration-path noise estimate (calnoise, .noise) is 3.3 to 7.1 mV at 3 sigma at the
  comparator input, against the plan's 1.5 mV term. It rose from 2.4 to 3.9 mV with the rebuilt LNA
  bias, whose fast gate-bias node carries its driver's noise at the LO frequency to the stand-in
  sink. Filtering that node brings the estimate back but breaks the first strobe's settling; the
  attempts are in `doc/failures.md`.
- The shift when the LNA is re-enabled (`lna_shift_mv` of the cal bench) is -0.37 to 1.11 mV over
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
of a `signoff run signoff/mixer_core.toml` made while the cell was drawn).

![dac_array](doc/figures/dac_array.png)

The DAC array holds 72 unit places in a 9 by 8 core inside a ring of dummies. Every segment of two
or more units, and the half-step cell's two units, is placed in pairs that are point-symmetric
about the centre. The one-unit LSB sits in a place next to the centre with a dummy in its mirror
place. One met2 track a row carries VB and eight more carry the segment nodes to vertical buses on
the right, beside the switch pairs. `layout/centroid.py` extracts the drawn GDS, gives each unit to
its segment through the switch that its node reaches, and fails unless every segment's centroid is
within 0.01 um of the array's centre (the LSB within one place). CI runs it on the drawn array.

The pictures are made by `make pictures` (`layout/picture.py`) from the GDS that `make gds` draws.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: bias, lna, mixer_core, mixer, lo_limiter, bbamp, comparator, dac_array, offset_dac, logic_buf, and rx_i, which only wires them |
| `rtl/sar_cal.sv` | the search logic |
| `layout/` | the drawing script of the two drawn cells, the DAC centroid check, and the script that makes the pictures |
| `tb/` | benches (plain ngspice decks), the measurement scripts that read their waveforms, and the crossings configuration |
| `tests/` | Icarus tests of the search logic, tests of the measurement scripts, the netlist and centroid checks, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met on the way, the crossings record and the layout pictures |

## Running

The project needs these tools on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), and Icarus Verilog 13 with libvvp.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff` runs for DRC, LVS and extraction.
- Python 3 with NumPy and the klayout module.

| Command | What it does |
|---|---|
| `make sim` | the channel bench at typical: one calibration, the residual window and a 915 MHz tone |
| `make test` | builds the logic, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs the project's own tests. It fails on SIGNOFF FAIL |
| `make test-sar` | the Icarus tests of the search logic only |
| `make gds` | draws the mixer core and the DAC array into `build/gds/` |
| `make pictures` | remakes the layout pictures in `doc/figures/` |
| `make crossings` | each block's shortest bench and the channel at the six crossings of `tb/crossings.toml`, outside CI |

`signoff sim signoff/nitpick_zero.toml BENCH --corner tt` runs one bench at one corner. The benches
are `lna`, `mixer`, `bbamp`, `calnoise`, `settle`, `channel` and `cal`, and the drawn cells' own
`mixer_core` and `dac_array` in their configurations. The `mixer` and `calnoise` benches carry no
row, so `signoff run` does not run them; `tests/review_figures.py` runs them for the design
review's bounds.

Two planted faults are checked by `signoff run`: an input pair of the BB amp at ten times its
length (`tests/faults/bbamp_pair_length.patch`, caught by bb_settle) and DAC units whose gates the
drawing script ties to VSS (`tests/faults/dac_unit_gate.patch`, caught by the DAC array's LVS).
