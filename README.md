# nitpick-zero

nitpick-zero is the I channel of a 902 to 928 MHz direct-conversion receiver front end on SKY130.
It takes the antenna signal at the RF pin to a differential baseband output at 28 dB or more of
conversion gain, and it cancels its own DC offset on chip. With the LNA disabled and the LO running,
a successive-approximation search sets a signed 6-bit current-steering DAC at the mixer outputs, so
LO self-mixing and the mismatch of the mixer, baseband amplifier and comparator are cancelled
together. The design carries the 1990s CMOS direct-conversion receivers to a 1.8 V process with a
single-ended LNA and the offset search moved onto the chip.

This is release 4. Every block is in transistors, and the mixer core and the DAC array are drawn,
pass DRC and LVS, and are simulated from their extracted netlists wherever a bench holds them. The
search logic runs in Icarus inside ngspice, has its own bench in Icarus and Verilator, and goes
through the OpenROAD flow on the kit's standard cells. A real-number model of the channel takes its
parameters from the extracted core. The datasheet gives the figures in full.

Release 3 met its rows only in noiseless transients and at more gain than the channel needs. In
release 4 the calibration holds under its own noise: the model's record of 10000 noisy
calibrations a corner ends at 5.87 mV at most, against 12.54 mV before. Each stage's gain is a
ratio of like parts where it can be, so the conversion gain spans 30.8 to 32.8 dB over the corners
instead of 34.1 to 43.4 dB, and the input IP3 rose from -30.7 to -19.5 dBm at the worst corner.
The channel's noise figure stays at 9.94 dB or less.
A loop sets the mixer's switched current, and the search logic holds under any sequence of its
inputs. The design review, cases R7 onwards, lists each change.

The release 4 sign-off run is `signoff run signoff/nitpick_zero.toml` at commit e858a70
(2026-12-23, 25 minutes on this machine's 8 cores). Every row passed (spec, 35 of 35 items), but
the run ended SIGNOFF FAIL on its faults check, because the patch of the planted fault
bbamp_pair_length no longer applied to the BB amp of that commit. The figures below are from that
run. The patch was remade on the new input pair in commit df8db20, and `.ci/run` on a clean clone
of that commit with an empty HOME (1348 s) ended with these lines, the faults check passing 3 of
3:

```
SIGNOFF PASS dac_array: 5 passed; not applicable: lock, lef, rebuilt, goals
SIGNOFF PASS mixer_core: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
SIGNOFF PASS nitpick_zero: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

The mixer_core and dac_array rows below are from `signoff run signoff/mixer_core.toml` and
`signoff run signoff/dac_array.toml` at commit c2691f7, and neither cell has changed since.

## Block diagram

```
 RF pin -- Cdc -- Lg -- pad --+-- LNA --Cc--+-- mixer core --+-- C1 -- R2 --+-- C2 -- BB amp --+-- BBOUT_P/N
 (50 ohm)               Ls ---+   ^ EN      |   ^ LO         |              |                  |
                        (board)   |         |   |            +-- offset DAC |                  +-- comparator
                                  |         |  LO limiter <-- LO_P/N                                    |
                   bias cell <-- IBIAS      +-- constant-gm bias, switched-current loop                 v
                                  +------------------------------------------------ SAR search <-- CLK, CAL_EN
                                                                                     CODE[5:0], DONE
```

## Results

The run named "release 4" is the sign-off run above. The figures are at tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low). Mismatch rows use ten
fixed-seed samples at each corner. The worst value is over the corners and samples. The sign-off
table says "on the schematic" for every analog row, because the benches hold undrawn blocks on
their schematics. The column "View" says what the figure was simulated on: "extracted core" means
that the bench simulated both drawn cells from their extraction in the same run (the channel and
cal benches print `extracted_cells`, which rows of our own hold at 2).

| Figure | Limit | Worst | Where | View | Run | Status |
|---|---|---|---|---|---|---|
| Residual offset after one calibration, whole channel (function_tt) | at most 10 mV | 1.31 mV | tt | extracted core | release 4 | met |
| Residual offset after one calibration, whole channel (function) | at most 10 mV | 1.47 mV | ff_hot | extracted core | release 4 | met |
| Conversion gain, 915 MHz to 5 MHz (conv_gain) | at least 28 dB | 30.78 dB (30.78 to 32.84) | ff_hot | extracted core | release 4 | met |
| S11, 902 to 928 MHz (s11) | at most -8 dB | -13.8 dB | ff_hot | LNA schematic, extracted core as its load | release 4 | met |
| LNA noise figure at 915 MHz (lna_nf) | at most 4.5 dB | 3.18 dB | ff_hot | as s11, .noise estimate | release 4 | met |
| Residual offset, LNA re-enabled, 30 mismatch samples (residual) | at most 10 mV | 3.10 mV | ff_hot sample 2 | extracted core | release 4 | met |
| Final code's distance from either end (trim_range) | at least 1 code | 26 codes | ss_cold sample 2 | extracted core | release 4 | met |
| Offset before calibration, LNA on at the reset code (pretrim, printed) | none | 24.1 mV (0.88 to 24.1) | ff_hot sample 9 | extracted core | release 4 | printed |
| Calibration time (cal_time) | at most 400 ns | 360.3 ns | ss_cold | extracted core, logic in Icarus | release 4 | met |
| Supply power while receiving (power) | at most 18 mW | 13.4 mW | tt | extracted core | release 4 | met |
| BB settling to half a step (bb_settle) | at most 40 ns | 32.1 ns | ss_cold | extracted core and DAC | release 4 | met |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 65.8 deg | ff_hot | BB amp schematic, extracted core and DAC | release 4 | met |
| Model gain against transistors (model_gain) | at most 1 dB | 0.11 dB | ff_hot | model, parameters from the extracted core | release 4 | met |
| Search logic bench, Icarus (sar_bench) | 0 failures | 0 of 93094 checks | | logic and model | release 4 | met |
| Search logic bench, Verilator (sar_verilator) | 0 failures | 0 of 93088 checks | | logic and model | release 4 | met |
| Unknown outputs after reset, both clock levels (sar_reset) | 0 | 0 in 6000 samples | | logic | release 4 | met |
| Setup slack (flow_setup) | at least 0 ns | 1.395 ns | flow's slow corner | routed logic | release 4 | met |
| Hold slack (flow_hold) | at least 0 ns | 0.112 ns | flow's fast corner | routed logic | release 4 | met |
| Violations after detailed routing (flow_route) | 0 | 0 | | routed logic | release 4 | met |
| Input third-order intercept (iip3, stretch) | at least -12 dBm | -19.5 dBm (-19.5 to -17.0) | ss_cold | model | release 4 | missed |
| LO leakage at the RF pin (lo_leak, stretch) | at most -60 dBm | -172.2 dBm | ff_hot | extracted core, no mismatch | release 4 | met |

The run table's "Where" column gives tt for the sar and flow rows, because these commands run once
and have no process corner. The pretrim row's "Where" in the run table names tt sample 1, whose
value is 2.18 mV; the largest value is the one above. The setup slack is the path from the
comparator's decision to the code, which release 4 constrains (design review R24).

Rows of our own, from the same run:

| Figure | Limit | Worst | Where | View | Run | Status |
|---|---|---|---|---|---|---|
| LNA current (lna_current) | 2.55 to 3.45 mA | 2.95 to 3.13 mA | ss_cold, ff_hot | schematic LNA | release 4 | met |
| LNA current at 1.7 and 1.9 V, -40 and 85 C (lna_current_crossings) | 2.55 to 3.45 mA | 2.95 to 3.15 mA | ff_hot at 1.9 V, -40 C | schematic LNA | release 4 | met |
| LNA current over mismatch (lna_current_spread, printed) | 2.55 to 3.45 mA | 2.59 to 3.37 mA | ss_cold sample 2 | schematic LNA | release 4 | printed |
| LNA gain at 915 MHz (lna_gain) | 10.5 to 15 dB | 11.46 to 13.71 dB | ff_hot | schematic LNA, extracted core as its load | release 4 | met |
| First strobe's settling error, LNA off at E0 (first_strobe_settle) | at most 0.3 mV | 0.012 mV | ff_hot | extracted core and DAC | release 4 | met |
| The same, first flop resolving a period late (first_strobe_settle_late) | at most 0.3 mV | 0.249 mV | ss_cold | extracted core and DAC | release 4 | met |
| Comparator offset, 30 mismatch samples (cmp_offset) | at most 3 mV | 1.48 mV | tt sample 1 | schematic comparator | release 4 | met |
| Switched current with the drawn SA and SB (isw_stress) | 403.6 to 493.4 uA | 440.5 to 460.6 uA | ss_cold, ff_hot | schematic mixer, stress deck | release 4 | met |
| Switched-current loop phase margin (isw_loop_pm) | at least 45 deg | 59.8 deg | ff_hot | schematic mixer | release 4 | met |
| BB amp input-pair loops, differential and common mode (bb_degeneration_pm, bb_degeneration_cm_pm) | at least 45 deg | 57.7 and 47.1 deg | ss_cold | BB amp schematic | release 4 | met |
| DAC reference loop phase margin (dac_reference_pm) | at least 45 deg | 57.3 deg | ss_cold | schematic | release 4 | met |
| LNA gate-bias loop phase margin (lna_bias_pm) | at least 45 deg | 89.4 deg | tt | schematic LNA | release 4 | met |
| Conversion gain over mismatch, reset code (gain_mismatch) | at least 28 dB | 30.22 dB (30.22 to 33.83) | ff_hot sample 7 | extracted core | release 4 | met |
| Power-up to every self-biased block within 1 % (startup_time) | at most 4.6 us | 4.54 us | ss_cold | extracted core | release 4 | met |
| Residual of a calibration requested right after power-up (startup_residual) | at most 10 mV | 1.43 mV | ff_hot | extracted core | release 4 | met |
| Drawn cells simulated from extraction, channel and cal (channel_extracted, cal_extracted) | exactly 2 | 2 | every run | extracted core | release 4 | met |
| Mixer core conversion gain, gate to outputs (mixer_core configuration, core_gain) | at least 2.4 dB | 3.46 dB (3.46 to 6.67) | ff_hot | extracted | `signoff run signoff/mixer_core.toml` | met |
| DAC step error against the average step, 30 mismatch samples (dac_array configuration, step_error) | at most 0.5 steps | 0.23 steps | ss_cold sample 4 | extracted | `signoff run signoff/dac_array.toml` | met |

The last two rows are from `signoff run signoff/mixer_core.toml` and `signoff run
signoff/dac_array.toml` at commit c2691f7, whose cells and benches are unchanged in e858a70.

The iip3 stretch row is missed by 5.0 to 7.5 dB on the model, and it is under the -18 dBm that
release 4 set as its least at ss_cold by 1.5 dB. The mixer and the BB amp set the intercept
together: the switches cut off once the RF current's amplitude passes the switched current, and
the BB amp's output swing is bounded at 1.7 V. The model adds the stages' products in phase. A
two-tone run of the whole channel on transistors at tt (`make two-tone`) gives -16.7 dBm against
the model's -18.6 dBm. The analysis and three attempts are in Design failures, section Input IP3.
The model's records of linearity, spectrum and 10000 calibrations a corner, and the transistor
check of the decision noise, are in Model records.

The LO leakage is the LO's fundamental at the RF pin in a run without mismatch, where the
single-balanced core cancels most of it. With mismatch the cal bench prints up to -144.5 dBm
(`lo_pin_dbm`). Neither models substrate, package or bond-wire coupling. The design review's own
bounds are checked by `tests/review_figures.py` (bias currents, switched current, LO ripple,
saturation margins, the noise estimate at the comparator and the channel's noise figure). The noise
estimate and the saturation margin at +-150 mV are listed misses. The crossings are recorded in
Crossings: the gain spans 29.83 to 33.47 dB over the corners and crossings together.

The pending list, `signoff/pending`, which CI prints, holds no row, cell or fault of the
specification. Our own misses there:
- The calibration-path noise estimate (calnoise, .noise from 1 MHz, with the latch's own noise)
  is 1.32 to 1.69 mV at 3 sigma at the comparator input, against the plan's 1.5 mV term, which it
  meets only at ss_cold (1.54 mV at tt). It was 3.3 to 7.1 mV in release 3. With it the residual
  budget, restated at release 4's DAC step in the design review (Q4), sums to 9.16 mV against
  10 mV.
- The BB amp's saturation margin with +-150 mV across the mixer outputs, a mis-stated case.

## Interface

| Pin | Condition |
|---|---|
| RFG, RFS | LNA gate and source pads. On the board: 100 pF DC block, Lg 25 nH (Q 30) to RFG, Ls 2 nH (Q 20) from RFS to ground; 0.25 pF of pad and ESD at RFG. Source 50 ohm |
| LO_P, LO_N | 910 MHz sine, 0.6 V peak differential from 2 x 50 ohm, AC-coupled inside |
| BBOUT_P, BBOUT_N | differential baseband, common mode VDD/2, gain 14 dB from the mixer outputs. Load at most 1 pF a side to ground and at least 100 kohm across |
| CLK | 25 MHz, 0 to VDD, 200 ps edges, through 50 ohm |
| CAL_EN | a rise starts one calibration; asynchronous to CLK |
| RST_N | asynchronous reset, active low |
| DONE, CODE5..CODE0 | calibration done and the final DAC code, CMOS outputs for 0.2 pF |
| IBIAS | 20 uA into the pin from the chip's reference |
| VDD, VSS | 1.8 V (1.7 to 1.9 V) |

## Calibration

A calibration starts on a rise of CAL_EN that follows a low at three CLK edges (edges while RST_N is
low do not count), so a level held high through reset starts nothing. The first synchroniser flop's
output turns the LNA off (E0), and one edge later the second applies code 100000 with the half step
(E1). The comparator strobes on the next six rising edges, one bit each, MSB first. Each decision
drives its bit through a mux straight away while the next bit is set, so the baseband has nearly a
whole period to settle. The comparator clock is gated off after the sixth strobe. On the eighth edge
after capture the last bit is registered, the half step moves to the P side, DONE rises and the LNA
returns. CAL_EN to DONE is 320 to 360 ns. After a shorter low a rise still starts a calibration, but
it can end later than the specification's 400 ns. A rise before the first CLK edge after RST_N rises
starts nothing, and DONE stays low. DONE stays high until CAL_EN has been seen low, and DONE and the
LNA enable come from flops, so neither can pulse. RST_N is asynchronous and works at either clock
level. A clock that stops during a search leaves the LNA off and DONE low until the clock runs on or
RST_N is taken low, which restores the outputs without a clock.

The DAC's differential current is (2 code - 63) units, so every code draws the same common-mode
current. One step is two units. The half-step cell sits on the N side during the search and on the
P side after it, so the residual lies within half a step.

## Blocks

| Block | Cell | Ports |
|---|---|---|
| Bias | `bias` | IBIAS I_LNA I_MIX I_LO I_BB I_DAC VDD VSS |
| DAC reference | `dac_ref` | IBIAS OUT VDD VSS |
| LNA | `lna` | G S OUT EN IBIAS VDD VSS |
| Mixer core | `mixer_core` | RF SW LOP LON XP XN OUTP OUTN REP GB DS KD KS VDD VSS |
| Mixer | `mixer` | IN LOP LON DACP DACN OUTP OUTN IBIAS VDD VSS |
| LO limiter | `lo_limiter` | INP INN OUTP OUTN IBIAS VDD VSS |
| BB amp | `bbamp` | INP INN OUTP OUTN IBIAS VDD VSS |
| Comparator | `comparator` | INP INN CLK OUTP OUTN VDD VSS |
| DAC array | `dac_array` | OUTP OUTN B0..B5 BB0..BB5 H HB VB VDD VSS |
| Offset DAC | `offset_dac` | OUTP OUTN CODE5..CODE0 HALF IBIAS VDD VSS |
| Logic buffer | `logic_buf` | A Y VDD VSS |
| LO divider (for the I/Q front end) | `lo_divider` | INP INN IP IN QP QN IBIAS VDD VSS |
| Search logic | `sar_cal` | clk rst_n cal_en cmp, code[5:0] half lna_en cmp_clk_en cmp_clk done |
| Top | `rx_i` | RFG RFS LO_P LO_N BBOUT_P BBOUT_N CLK CAL_EN RST_N DONE CODE5..CODE0 IBIAS VDD VSS |

The LO divider is the first block of release 5, which turns the channel into an I/Q front end.
It divides an LO at twice the frequency (LO2, 1820 MHz) by two with two CML latches in a loop, the
master giving I and the slave Q, and drives two mixers' switch gates directly at the levels the
limiter gives today. It is built, drawn and signed off with its own bench of two mixers, but the
I channel's top still takes its LO through the limiter. The parts of the I/Q front end that are
not built into the product stand on the pending list. `.ci/run` on a clean clone of commit d570497, which
added the divider, ended SIGNOFF PASS on dac_array, lo_divider, mixer_core and nitpick_zero (spec
47 of 47, faults 3 of 3) in 1816 s, 16 s over CI's 30-minute aim, with one other simulation
running on the machine.

The mixer has two output pairs: DACP/DACN are the core's load nodes, where the offset DAC sinks its
current ahead of the filter, and OUTP/OUTN are the filtered outputs to the BB amp. In the core, XP
and XN are the switch drains, which reach the loads through the switch drain filter, REP is the
load replica of the switched-current loop, and GB, DS, KD and KS are the constant-gm reference's
diode gate, diode drain, K drain and K source, drawn in the Gm row. The search logic
gates the comparator clock itself (`cmp_clk`, a latch-based gate), so the comparator cell takes a
plain clock. The logic's outputs reach the analog blocks through bridges with 100 ps edges into
transistor inverters, and every logic input and output pin has a `logic_buf`.

## Layout

The mixer core, the DAC array and the LO divider are drawn by `layout/draw.py`, a klayout.db script that `make gds`
runs into `build/gds/`. Each cell has its own configuration of kind analog: zero DRC errors in the
kit's KLayout deck and in Magic, an LVS match by Magic and netgen, and the extracted netlist (wiring
capacitance) simulated at the three corners in a short bench of the block alone. The sign-off
configuration gives every drawn cell its layout key, so every bench that holds one of them
(channel, cal, settle and bbamp hold the mixer core and the DAC array, lna holds the mixer core as
its load, lo_divider holds the divider) simulates the netlists extracted in the same run, and a
missing layout fails the run. The
estimated wire loads in `rx_i` stay: they stand for the routes between blocks, which are not drawn.

| Cell | Size | Configuration | Row on the block |
|---|---|---|---|
| `mixer_core` | 26.7 x 29.5 um | `signoff/mixer_core.toml` | core_gain, 5 MHz conversion gain from the Gm gate |
| `dac_array` | 113.7 x 66.1 um | `signoff/dac_array.toml` | step_error, worst step against the average step over 64 codes, mismatch run |
| `lo_divider` | 102.4 x 131.4 um | `signoff/lo_divider.toml` | quadrature_error, I against Q at 910 MHz from a 1820 MHz LO2, at most 0.5 deg |

![mixer_core](doc/figures/mixer_core.png)

In the mixer core the five Gm units, the constant-gm reference's diode and its two K units are
one row of equal 7/0.18 units with the same diffusion lengths and a dummy at each end. The Gm
units and the three bias units have their centroids on the row's centre, and the diode sits one
place from it. The diode and the K units each sit under their own small switch pair at the core
switches' density. The switch pair is split into halves and laid as a cross-coupled quad, common
centroid and mirror-symmetric about the vertical axis, with a dummy above and below every half.
The loads are a row of poly strips, four a side, interleaved with the switched-current loop's
three-strip replica on the axis. OUTP and OUTN run as a mirror pair on met2 either side of the axis
and swap at each quad, so both have the same length. Their coupling to the LO nets, read from the
extracted netlist of `signoff run signoff/mixer_core.toml` at commit c2691f7, is 0.018 fF from
OUTP to LOP and 0.015 fF from OUTN to LON, and 0.066 fF on each cross term (OUTP to LON and OUTN
to LOP). Each Gm unit has three contact columns of its own on its source, because Magic's
resistance extraction charged a single shared column 3.8 ohm for the six sources of release 3 and
took switched current and gain with it.

The sign-off runs extract wiring capacitance only. A run with resistance as well, made by
`sed 's/parasitics = "c"/parasitics = "rc"/' signoff/mixer_core.toml > /tmp/mixer_core_rc.toml`
and `signoff run /tmp/mixer_core_rc.toml` from the project's root at commit c2691f7, passed with
core_gain 4.81, 6.22 and 3.09 dB at tt, ss_cold and ff_hot, 0.39, 0.45 and 0.36 dB under the
capacitance-only figures. The release 3 RC figures in Design failures, section Layout, came from a
scratch copy of a working tree that was never committed, so they cannot be remade.

![dac_array](doc/figures/dac_array.png)

The DAC array has 110 places in an 11 by 10 grid: the 63 units, the half-step cell's two units
and 45 dummies, 38 of them in the outer ring and seven inside. Every segment of two or more units,
and the half-step cell's two units, is placed in pairs that are point-symmetric about the centre.
The one-unit LSB sits in a place next to the centre with a dummy in its mirror place. One met2
track a row carries VB and eight more carry the segment nodes to vertical buses on the right,
beside the switch pairs. `layout/centroid.py` extracts the drawn GDS, gives each unit to its
segment through the switch that its node reaches, and fails unless every segment's centroid is
within 0.01 um of the array's centre (the LSB within one place). It checks the mixer core's quads,
load row and Gm row the same way. CI runs it on both drawn cells. A p-tap column beside the switch
pairs, beyond the OUTN line, ties the switch bodies to VSS, so every point of a switch diffusion
lies within 1.95 um of a tap. Magic's full rule deck checks tap distance (LU.2, 15 um) and
passes on the array.

![lo_divider](doc/figures/lo_divider.png)

The divider's two latches are mirror images about the vertical axis, the master (I) on the left,
so I and Q see the same layout. Each latch's clock pair is a row of 16/0.3 fingers laid ABBA in
units of two, common centroid, with a dummy at each end, and the two clock tracks swap at the
axis so CKP and CKN have the same length. The four outputs run between VSS shields, so no I net
runs beside a Q net. The coupling capacitors, the clock-bias branch and the tail diode sit on the
axis. `layout/centroid.py` checks that both clock nets' fingers have their centroid on the row's
centre within 0.01 um and that every latch device has its mirror image. In
`signoff run signoff/lo_divider.toml` at commit 3f3f0f5 the extracted divider's quadrature error
is 0.0071, 0.0189 and 0.0017 deg at tt, ss_cold and ff_hot.

The pictures are made by `make pictures` (`layout/picture.py`) from the GDS that `make gds` draws.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: bias, lna, mixer_core, mixer, lo_limiter, bbamp, comparator, dac_array, dac_ref, offset_dac, logic_buf, lo_divider (for the I/Q front end), and rx_i, which only wires them |
| `rtl/sar_cal.sv` | the search logic |
| `model/` | the channel's real-number model (`rx_i_model.sv`), its tone and calibration benches, the `model` bench that takes the parameters from the transistors (`characterise.py`, with its block decks in `model/decks/`), and the long records (`records.py`) |
| `flow/` | the OpenROAD flow's configuration and constraints for the search logic, the timing script for its slow and fast corners, and the script that reads the slacks and routing violations |
| `layout/` | the drawing script of the three drawn cells, the DAC centroid check, and the script that makes the pictures |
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
| `make gds` | draws the mixer core, the DAC array and the LO divider into `build/gds/` |
| `make pictures` | remakes the layout pictures in `doc/figures/` |
| `make plots` | remakes the datasheet's plots in `doc/figures/` from a sign-off run's folder (`PLOTS_RUN`) and a schematic run of the channel and cal benches (`PLOTS_SCHEMATIC`) |
| `make model-parameters` | the `model` bench at tt, ss_cold and ff_hot into `build/model_parameters` |
| `make model-records` | the model's linearity, spectrum and calibration records from those parameters (or from another run's, with `MODEL_RUN`), outside CI |
| `make crossings` | each block's shortest bench and the channel at the six crossings of `tb/crossings.toml`, outside CI |
| `make two-tone` | the whole channel on transistors at tt with two tones at four levels, outside CI |
| `make noisy-cal` | the cal bench at ss_cold with seeded noise at a mixer output beside the model's calibration, outside CI |
| `make divider-range` | the divider bench over the input range (1.7 to 2.0 GHz, 0.3 to 1.2 V peak differential) at ss_cold and ff_hot, outside CI |

`signoff sim signoff/nitpick_zero.toml BENCH --corner tt` runs one bench at one corner. The benches
are `lna`, `mixer`, `bbamp`, `comparator`, `calnoise`, `settle`, `settle_late`, `channel`, `cal`,
`gain`, `two_tone`, `stress`, `dac_ref`, `powerup`, `lo_divider`, `lo_divider_range` and `model`,
the commands `sar` and `flow`, and the drawn cells' own `mixer_core`, `dac_array` and
`lo_divider_core` in their configurations. The `calnoise`,
`two_tone` and `lo_divider_range` benches carry no row, so `signoff run` does not run them. `tests/review_figures.py` runs
calnoise for the design review's bounds, and `make two-tone` runs the other. The `model` bench fails unless
the run's netlist holds the drawn cells as extracted, so it cannot run with `--schematic`.

Four planted faults are checked by `signoff run`, each a patch that the run applies to a copy:
- `tests/faults/bbamp_pair_length.patch`: an input pair of the BB amp at ten times its length,
  caught by bb_settle.
- `tests/faults/lna_load_width.patch`: the LNA load at twice its width, which costs about 6 dB of
  LNA gain. The model follows the same cell, so model_gain cannot see it, and the row of our own
  on the LNA gain (lna_gain) catches it.
- `tests/faults/sar_mux_polarity.patch`: the search logic drives the bit under decision from the
  inverted comparator output, caught by sar_bench.
- `tests/faults/dac_unit_gate.patch`: DAC units whose gates the drawing script ties to VSS, caught
  by the DAC array's LVS in its own configuration.
