# nitpick-zero datasheet

nitpick-zero is the I channel of a direct-conversion receiver front end for the 902 to 928 MHz ISM
band, built from the 1.8 V devices of SKY130. It takes the antenna signal at its RF pads to a
differential baseband output with at least 28 dB of conversion gain, and it cancels its own output
offset on chip. With the LNA disabled and the LO running, a successive-approximation search sets a
signed 6-bit current-steering DAC at the mixer outputs. The code it finds cancels LO self-mixing
together with the offsets of the mixer, the baseband amplifier and the comparator. One calibration
takes 320 to 360 ns from a rise of CAL_EN, and the code is then held until the next one.

The part is meant for a low-power radio chip. It is the I channel alone and takes its LO and its
calibration clock from outside.

```
 RF pin -- Cdc -- Lg -- pad --+-- LNA --Cc--+-- mixer core --+-- C1 -- R2 --+-- C2 -- BB amp --+-- BBOUT_P/N
 (50 ohm)               Ls ---+   ^ EN      |   ^ LO         |              |                  |
                        (board)   |         |   |            +-- offset DAC |                  +-- comparator
                                  |         |  LO limiter <-- LO_P/N                                    |
                   bias cell <-- IBIAS      +-- Gm replica bias and bleed                               v
                                  +------------------------------------------------ SAR search <-- CLK, CAL_EN
                                                                                     CODE[5:0], DONE
```

## Design

The RF source reaches the LNA gate through an off-chip DC block and gate coil (Lg), and a second
off-chip coil (Ls) degenerates the input device's source. The LNA is an inductively degenerated
cascode. Its gate bias comes from a loop around a two-finger copy of the input device, whose drain
sits on a copy of the cascode, so the LNA current follows the input device over process, supply
and temperature. EN pulls the cascode gate low and never moves the input bias. While the LNA is
off, a stand-in sink carries its current through the load, so the LNA output and the mixer's Gm
gate stay put when EN toggles.

The mixer is single-balanced and active. It is AC-coupled to the LNA, and its PMOS loads run in
triode. Its Gm and bleed currents come from one replica held at the switch-source voltage, so the
switched current follows the corners. The LO limiter, a differential pair with poly loads, sets the
switch gates' swing and common mode from LO_P and LO_N. A filter of C1 at the mixer's load nodes,
then R2 and C2, takes the LO ripple off the baseband amplifier's input.

The baseband amplifier is one stage with a gain of 10. An NMOS input pair is folded into PMOS
cascodes, and common-mode feedback holds the output near 1.1 V. A StrongARM comparator with a
static preamplifier senses BBOUT. The offset DAC sinks current at the mixer's load nodes, ahead of
the filter. Its differential current is (2 code - 63) units, so every code draws the same
common-mode current, and one step is two units. A half-step cell sits on the N side during the
search and on the P side after it, so the residual lies within half a step.

The bias cell takes the 20 uA pin current in one diode and gives each block a cascoded copy. The
search logic is written in SystemVerilog, and in the transistor-level benches it runs in Icarus
inside ngspice. Its outputs reach the analog blocks through transistor inverters, and every logic
pin has a buffer.

## Changes from the published architecture

The architecture follows the CMOS direct-conversion receivers reviewed in "Architectures and
Circuits for RF CMOS Receivers" (B. Razavi). The 900-MHz ISM band receiver of its Section IV.A was
built in 1 um CMOS, ran from 3 V and used a differential common-gate LNA. Section II.B names DC
offset from LO self-mixing as the main difficulty of direct conversion, and the DECT receiver of
Section IV.B (0.6 um CMOS, 3.3 V) cancelled such offsets with two externally controllable
current-steering DACs. We change three things.

### 1.8 V supply

Every device in the design is one of the kit's 1.8 V devices, so the channel runs from 1.8 V
(1.7 to 1.9 V) instead of 3 V. Headroom is tightest at 1.7 V and -40 C, and it shaped the blocks:
- The kit's standard PMOS needs 1.1 to 1.2 V of source-gate voltage at 20 uA, and its threshold is
  near 1 V. The bias cell's PMOS mirror, the BB amp's PMOS cascodes and the mixer's replica diode
  are therefore low-VT devices. With standard devices the bias cell's cascode had no room at
  ss_cold, the BB amp's cascode bias was near collapse, and the mixer's replica switch had no drain
  voltage.
- The mixer's loads are triode PMOS devices near 400 ohm, which hold the mixer outputs about 40 mV
  below VDD. A plain NMOS baseband pair would leave saturation there at ff_hot, so the BB amp folds
  its NMOS pair into PMOS cascodes.
- The LNA load is about 61 ohm and drops only 0.18 V.
- The LO limiter's high level sets the mixer's switch-source voltage (SW), which must stay below the
  replica's PMOS diode. A shared 80 ohm load places the high level near 1.69 V.
- The BB amp's common-mode reference is 11/18 of VDD, so the PMOS stack above the outputs keeps
  its share of the headroom at 1.7 V. The output stops near +-330 mV, which holds the DAC's full
  range of about +-150 mV at the output.

### Single-ended LNA

The antenna signal is single-ended and there is no balun on chip. Section III.A of the reference
notes that on-chip transformers have a prohibitively high loss and that off-chip ones are bulky or
expensive, and that a differential LNA needs more power for the same noise figure. The LNA is
therefore single-ended. We use the inductively degenerated cascode of the same section (its
Fig. 10(b) and equation (1)). The 100 um input device at about 3 mA gives gm near 29 mS, so Ls near
2 nH sets the 50 ohm real part, and 0.81 pF across the gate brings Lg to about 25 nH. Both coils
are on the board.

A single-ended LNA drives a single-balanced mixer, which the same section credits with less input
noise than a double-balanced one at the same current but more LO feedthrough to the output. The
filter between the mixer and the BB amp keeps that feedthrough at the comparator input to 0.10 to
0.30 mV peak (cal bench, code frozen, release run of commit 3b2c13f).

### Offset search on chip

The DACs of the reference's DECT receiver were set from off chip. Section II.B also describes
periodic offset cancellation during idle times, at the cost of kT/C noise. We move the search onto
the chip. The comparator at BBOUT and the search logic close the loop inside the channel, and the
search runs with the LNA disabled and the LO running. The code therefore cancels LO self-mixing and
the mismatch of the mixer, BB amp and comparator together. The correction is held as a code in a
register, so it needs no refresh and stores no offset on a capacitor.

The search cannot see what the LNA adds when it returns. With the LNA on, -60 dBm of LO at the RF
pin would come back through the LNA as up to 20 mV of DC, so the design targets -86 dBm of LO at
the RF pin. The cal bench prints the shift at BBOUT when the LNA is re-enabled.

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| RFG | input | RF | LNA gate pad, from the RF source through the DC block and Lg on the board |
| RFS | passive | RF | LNA source pad, to ground through Ls on the board |
| LO_P, LO_N | input | LO | differential LO, AC-coupled inside the limiter |
| BBOUT_P, BBOUT_N | output | baseband | differential baseband output, common mode about 1.1 V |
| CLK | input | CLK | calibration clock, CMOS levels |
| CAL_EN | input | asynchronous | a rise starts one calibration, synchronised by two flops on CLK |
| RST_N | input | asynchronous | reset, active low, asserted at once and released on the second CLK edge |
| DONE | output | CLK | high when a calibration has finished, low from the start of the next |
| CODE5..CODE0 | output | CLK | the DAC code, MSB first, final from DONE on |
| IBIAS | input | bias | 20 uA into the pin from the chip's reference, pin near 0.5 V |
| VDD | supply | | one supply for the analog blocks and the logic |
| VSS | supply | | ground |

## Operating conditions

The channel is characterised at three corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors
and capacitors high) and ff_hot (1.9 V, 85 C, resistors and capacitors low).

| Parameter | Min | Typ | Max | Unit | Condition |
|---|---|---|---|---|---|
| Supply, VDD | 1.7 | 1.8 | 1.9 | V | |
| Temperature | -40 | 27 | 85 | C | |
| RF input frequency | 902 | | 928 | MHz | |
| RF source impedance | | 50 | | ohm | |
| DC block | | 100 | | pF | on the board |
| Gate coil, Lg | | 25 | | nH | on the board, Q 30 |
| Source coil, Ls | | 2 | | nH | on the board, Q 20 |
| Pad and ESD capacitance at RFG | | 0.25 | | pF | |
| LO frequency | | 910 | | MHz | sine, as in the channel and cal benches |
| LO amplitude | | 0.6 | | V | peak differential, from 2 x 50 ohm |
| Reference current, IBIAS | | 20 | | uA | the same at every corner |
| Clock frequency, CLK | | 25 | | MHz | 0 to VDD, 200 ps edges, through 50 ohm |
| BBOUT load capacitance | | | 1 | pF | each side to ground |
| BBOUT load resistance | 100 | | | kohm | across the outputs |
| DONE and CODE load | | | 0.2 | pF | each pin |

## Calibration

After reset the DAC holds code 100000 with the half step on the P side, the LNA is on and DONE is
low. A rise of CAL_EN is taken by the first synchroniser flop at the next rising CLK edge (E0). The
second flop's output, at E1, turns the LNA off, lowers DONE and applies code 100000 with the half
step on the N side, all without waiting for another edge. The comparator strobes on the next six
rising edges, one bit each, MSB first, and its clock is gated off after the sixth. Each decision
drives its bit through a mux straight away while the next bit is set, so the baseband has nearly a
whole period to settle before the next strobe. On E8 the last bit is registered, the half step
moves to the P side, DONE rises and the LNA returns.

| Edge | Time from E0 | Event |
|---|---|---|
| E0 | 0 ns | CAL_EN taken by the first synchroniser flop |
| E1 | 40 ns | second flop: LNA off, code 100000, half step on the N side, DONE low |
| E2 | 80 ns | first strobe, bit 5 decided and bit 4 set |
| E3 to E6 | 120 to 240 ns | strobes for bits 4 to 1 |
| E7 | 280 ns | last strobe, bit 0 decided, comparator clock gated off after it |
| E8 | 320 ns | bit 0 registered, half step on the P side, DONE high, LNA on |

CAL_EN can rise anywhere in a clock period, so CAL_EN to DONE is 320 to 360 ns at 25 MHz. The
search logic's timing test in Icarus gives done at exactly E8 for CAL_EN 1 ps after an edge,
mid-period and 1 ps before an edge (360, 340 and 320 ns). A new calibration starts only after
CAL_EN has been seen low at a CLK edge and then rises again.

The LNA's return at E8 gives a short transient at BBOUT. The benches read the residual offset from
60 ns after DONE.

## Electrical characteristics

Typ is the tt corner without mismatch. Min and Max are taken over tt, ss_cold and ff_hot, and in
the mismatch runs over the ten fixed-seed samples of each corner as well. Every analog figure is
given twice where both were simulated: with the drawn mixer core and DAC array as extracted
(wiring capacitance) and with all blocks on their schematics. Blocks that are not drawn are on
their schematics in both. The limit is the specification's, or a row of our own where marked.

The runs behind the figures, all on 2026-12-23:
- Release run: `signoff run signoff/nitpick_zero.toml --release` on a clone of commit 3b2c13f.
  Its last line was SIGNOFF PASS.
- Schematic run: `signoff sim signoff/nitpick_zero.toml channel cal --schematic` and
  `signoff sim signoff/nitpick_zero.toml lna bbamp settle --schematic` on another clone of the
  same commit.
- Cell runs: `signoff run signoff/mixer_core.toml` and `signoff run signoff/dac_array.toml` in the
  release run's clone. Both ended SIGNOFF PASS.
- Model records: `make model-records` on the release run's `model` parameters, in the same clone.
- Timing test: `make test-sar` (the search logic's timing test in Icarus).

### Channel

Whole channel (channel bench): one calibration from reset, then a -60 dBm tone at 915 MHz with the
LO at 910 MHz.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, 915 MHz RF to 5 MHz differential baseband | extracted core | 34.11 | 38.89 | 43.37 | dB | at least 28 | release |
| | schematic | 34.26 | 39.01 | 43.47 | dB | | schematic |
| Residual output offset after one calibration | extracted core | 0.90 | 1.14 | 1.48 | mV | at most 10 | release |
| | schematic | 1.02 | 1.34 | 1.79 | mV | | schematic |
| Calibration time, CAL_EN to DONE, as benched | extracted core | 360.00 | 360.08 | 360.25 | ns | at most 400 | release |
| | schematic | 360.00 | 360.08 | 360.25 | ns | | schematic |
| Calibration time over the CAL_EN phase | logic | 320 | | 360 | ns | at most 400 | timing test |
| Supply power while receiving | extracted core | 12.05 | 13.00 | 14.12 | mW | at most 18 at tt | release |
| | schematic | 12.05 | 13.00 | 14.12 | mW | | schematic |
| LO leakage at the RF pin, no mismatch | extracted core | -170.4 | -169.7 | -166.8 | dBm | at most -60 (stretch) | release |
| | schematic | -194.9 | -193.8 | -191.0 | dBm | | schematic |

### Calibration over mismatch

Cal bench: one calibration from reset with the LNA off, then the LNA on and no tone. Ten samples a
corner, 30 in all.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Residual output offset, LNA re-enabled | extracted core | 0.09 | | 4.12 | mV | at most 10 | release |
| | schematic | 0.11 | | 2.92 | mV | | schematic |
| Final code's distance from either end of the range | extracted core | 25 | | 31 | codes | at least 1 | release |
| | schematic | 26 | | 31 | codes | | schematic |
| Output offset before calibration, LNA on, reset code | extracted core | 0.34 | | 42.7 | mV | printed | release |
| | schematic | 0.40 | | 37.6 | mV | | schematic |
| Output shift when the LNA is re-enabled, samples ending two or more codes from the reset code | extracted core (21) | -0.29 | | 1.11 | mV | at most 1.0 (own, missed) | release |
| | schematic (19) | -0.07 | | 0.57 | mV | | schematic |
| LO ripple at the comparator input, peak, code frozen | extracted core | 0.10 | | 0.30 | mV | | release |
| | schematic | 0.12 | | 0.28 | mV | | schematic |
| LO at the RF pin with mismatch | extracted core | | | -145.8 | dBm | | release |
| | schematic | | | -144.3 | dBm | | schematic |

### LNA

LNA bench: the LNA on its schematic with the board's coils and pad, and the mixer as its load,
whose core is extracted in the release run.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| S11, worst over 902 to 928 MHz | extracted core load | -18.1 | -18.1 | -12.7 | dB | at most -8 | release |
| | schematic | -18.1 | -18.1 | -12.7 | dB | | schematic |
| Noise figure at 915 MHz, .noise estimate | extracted core load | 1.75 | 2.16 | 2.75 | dB | at most 4.5 | release |
| | schematic | 1.74 | 2.16 | 2.74 | dB | | schematic |
| Gain at 915 MHz, available source voltage to the Gm gate | extracted core load | 11.36 | 12.73 | 13.64 | dB | 10.5 to 15 (own) | release |
| | schematic | 11.47 | 12.83 | 13.73 | dB | | schematic |
| Current through the signal cascode | both | 2.95 | 3.00 | 3.13 | mA | 2.55 to 3.45 (own) | release, schematic |
| Current at 1.7 and 1.9 V, -40 and 85 C, each process corner | both | 2.95 | | 3.15 | mA | 2.55 to 3.45 (own) | release, schematic |
| Current over mismatch, 30 samples | both | 2.59 | | 3.37 | mA | printed (own) | release, schematic |
| Gate-bias loop phase margin | both | 82.6 | 82.7 | 86.8 | deg | at least 45 (own) | release, schematic |
| Settling after EN rises, current to 1 % and Gm gate to 1 mV | extracted core load | 5.6 | 6.9 | 10.4 | ns | | release |

### Baseband amplifier and comparator input

BB amp bench (with the DAC, the mixer loads, the comparator and the output load) and settle bench
(the first strobe of a calibration). Both hold the drawn cells as extracted in the release run.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Gain, filtered mixer outputs to BBOUT | extracted cells | 17.57 | 19.70 | 21.67 | dB | | release |
| | schematic | 17.57 | 19.70 | 21.67 | dB | | schematic |
| Bandwidth, -3 dB | extracted cells | 50.0 | 58.3 | 70.6 | MHz | | release |
| Settling to half a DAC step after a step of half the range | extracted cells | 22.5 | 28.0 | 34.6 | ns | at most 40 | release |
| | schematic | 22.5 | 28.0 | 34.5 | ns | | schematic |
| Common-mode loop phase margin | extracted cells | 68.1 | 68.1 | 68.7 | deg | at least 45 | release |
| | schematic | 68.1 | 68.1 | 68.7 | deg | | schematic |
| Output common mode | both | 1.02 | 1.10 | 1.17 | V | | release, schematic |
| Supply current | both | 0.80 | 0.83 | 0.85 | mA | | release, schematic |
| Saturation margin at the DAC's full range | both | 68.7 | 100.9 | 118.0 | mV | | release, schematic |
| First strobe's settling error, start code, LNA off | extracted cells | 0.15 | 0.19 | 0.27 | mV | at most 0.3 (own) | release |
| | schematic | 0.15 | 0.20 | 0.28 | mV | | schematic |

### Drawn cells

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Mixer core conversion gain, 915 MHz at the Gm gate to 5 MHz across the outputs | extracted | 5.38 | 6.50 | 7.55 | dB | at least 4.4 (own) | cell runs |
| DAC worst step against the average step, over 64 codes, 30 samples | extracted | 0.06 | | 0.23 | steps | at most 0.5 (own) | cell runs |

### Model

The real-number model takes its parameters from short block benches on the extracted core at each
corner (the `model` bench). Noise figures are .noise estimates. The model cannot be made on the
schematic, because the bench fails unless the drawn cells are extracted.

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Model conversion gain against the transistors, magnitude | 0.09 | 0.11 | 0.16 | dB | at most 1 | release |
| Input third-order intercept, two tones | -30.75 | -26.57 | -23.36 | dBm | at least -12 (stretch, missed) | release |
| Input 1 dB compression point | -40 | -35 | -32.5 | dBm | | model records |
| Input-referred noise density at the source EMF, estimate | 2.45 | 2.88 | 3.69 | nV/rtHz | | release |
| DAC step at BBOUT | 3.75 | 4.98 | 6.69 | mV | | release |
| Half step at BBOUT | 1.77 | 2.38 | 3.23 | mV | | release |
| DAC segment error against the average step, no mismatch | -0.11 | | 0.01 | % | | release |
| Comparator offset, no mismatch | | -0.05 | | mV | | release |
| Comparator noise, rms, estimate | 0.16 | 0.20 | 0.24 | mV | | release |
| Calibration-path noise at the comparator input, rms, estimate | 1.08 | 1.60 | 2.37 | mV | | release |
| Largest residual in 10000 calibrations a corner, noise on | 6.73 | 8.31 | 12.54 | mV | at most 10 (missed at ss_cold) | model records |

### Search logic

| Parameter | Value | Limit | Run |
|---|---|---|---|
| Self-checking bench, Icarus: failures in 587 calibrations and 28151 checks | 0 | 0 | release |
| The same bench in Verilator | 0 | 0 | release |
| Unknown outputs after reset, 3000 samples | 0 | 0 | release |
| Setup slack, worst of slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate | 16.99 ns (slow) | at least 0 | release |
| Hold slack, the same | 0.126 ns (fast) | at least 0 | release |
| Violations after detailed routing | 0 | 0 | release |
| Standard cells after the flow, with taps, buffers and clock tree | 179 cells, 1256 um2 | | release |

The bench runs the search logic with the real-number model, whose noise, offsets and segment
errors are set to zero so that the ideal code is known. The offsets step in eighths of a DAC step
from 36 steps below the centre to 36 above, and CAL_EN rises at 82 phases of the clock period. At
each edge of a calibration the bench checks the LNA enable, the half step, the comparator clock
enable and DONE and when they changed; it also checks the six strobe times, the final code against
the ideal code, and the residual. Further cases reset the logic in the middle of a search. The
flow is the stock OpenROAD flow on the kit's high-density cells, with a 25 MHz clock.

## Figures

Every plot is made by `make plots` (`doc/plots.py`) from a sign-off run's folder and, for the
schematic side, from the schematic run's folder. The plots below were made with `make plots
PLOTS_RUN=... PLOTS_SCHEMATIC=...` pointed at the release run and the schematic run named under
Electrical characteristics.

![S11 and noise figure over the band](figures/lna_band.png)

S11 and the LNA noise figure (.noise estimate) over 902 to 928 MHz at each corner, with the LNA
on its schematic and the extracted mixer core as its load. From the release run.

![Conversion gain over baseband frequency](figures/gain_over_baseband.png)

The conversion gain over baseband frequency at each corner: the whole channel on transistors
(points, four tones at 2.5 to 20 MHz in one run, no calibration, code 32) and the real-number
model (lines). The model stays within 0.23 dB of the transistors at every point. From the `model`
bench of the release run.

![Two-tone test of the model](figures/two_tone.png)

The model's two-tone test at tt: the fundamental and the third-order product over the input
power of each tone, with lines of slope 1 and 3 through the lowest two levels, extrapolated to
their intercept at -26.6 dBm. From the `model` bench of the release run.

![One calibration at tt](figures/calibration.png)

One calibration in the channel bench at tt, the extracted core against the schematic: the
differential output, the code on the CODE pins and DONE. The code pins do not all switch at the
same instant, so a change can show a brief intermediate code. From the release run (extracted
core) and the schematic run.

![Residual offset over the mismatch run](figures/residual.png)

The residual offset after calibration (cal bench, LNA re-enabled, no tone) for each of the ten
mismatch samples at each corner, schematic and extracted core side by side, against the
specification's 10 mV limit. From the release run and the schematic run.

![mixer_core](figures/mixer_core.png)

The mixer core as drawn, 28.7 x 21.9 um. Made by `make pictures` from the GDS that `make gds`
draws, as committed with 514c576 (2026-12-23).

![dac_array](figures/dac_array.png)

The DAC array as drawn, 113.7 x 66.1 um, 72 unit places in a 9 by 8 core inside a ring of dummies.
Made by `make pictures`, as committed with 514c576.

## Known misses

These stand on the pending list, with figures from the release run and the model records:
- The calibration-path noise estimate (.noise) is 3.3 to 7.1 mV at 3 sigma at the comparator
  input, against a 1.5 mV term in the residual budget. In the model's records of 10000
  calibrations a corner, this decision noise moves the final code by one step in 23 to 27 % of
  them, and 11 residuals at ss_cold exceed the specification's 10 mV (largest 12.54 mV). The
  transistor runs have silent devices and cannot show it.
- The shift at BBOUT when the LNA is re-enabled is -0.29 to 1.11 mV over the 21 samples whose
  final code lies two or more codes from the reset code, against a 1.0 mV term (ss_cold sample 8).
- With +-150 mV across the mixer outputs the BB amp's input pair leaves saturation, because a gain
  of 10 limits there. The DAC's full range puts only +-15 mV across them.

The stretch row iip3 is missed: the model gives -23.4 to -30.7 dBm against -12 dBm. The BB amp
sets the intercept. Its own IIP3 is near 0.15 V peak at its input at tt, and the 19 dB of LNA and
mixer gain ahead of it bring that to -21 to -30 dBm at the pin. The LNA alone is at +1.8 to
+3.3 dBm and the mixer alone at -18.9 to -21.2 dBm.

Not characterised: substrate, package and bond-wire coupling of the LO to the RF pin; the routes
between blocks, which are not drawn and stand as estimated wire loads; and the blocks other than
the mixer core and the DAC array, which are simulated from their schematics.
