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

The mixer is single-balanced and active. It is AC-coupled to the LNA, and its loads are poly
strips of about 380 ohm. Its Gm units are biased from a constant-gm reference against the same
poly, so the Gm times the load is a ratio of like parts. A loop sets the switched current (Isw,
0.45 mA at tt): it compares the drop across the loads with the drop of a poly replica carrying a
copy of IBIAS and drives the gate of a PMOS bleed at the switch sources. The switches cut off once
the RF current's amplitude passes Isw, so Isw sets the mixer's share of the intercept. The LO
limiter, a differential pair with poly loads, sets the switch gates' swing and common mode from
LO_P and LO_N. A pole at the switch drains, then C1 at the mixer's load nodes, then R2 and C2, take
the LO ripple off the baseband amplifier's input.

The baseband amplifier is one stage with a gain of 14 dB. Each device of its low-VT NMOS input
pair is held at a constant current by a local loop through its fold, so the degeneration resistor
carries the signal and the gain is 20/18 times the load over the degeneration, both poly. Common-mode
feedback holds the output at VDD/2. A StrongARM comparator with a static preamplifier senses
BBOUT. The offset DAC sinks current at the mixer's load nodes, ahead of the filter. Its
differential current is (2 code - 63) units, so every code draws the same common-mode current,
and one step is two units. Its unit current comes from a tracking reference, so the step at BBOUT
follows the gain from the mixer outputs. A half-step cell sits on the N side during the search and
on the P side after it, so the residual lies within half a step.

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
- The mixer's loads drop about 90 mV at tt, so the mixer outputs sit near VDD. A plain NMOS
  baseband pair would leave saturation there at ff_hot, so the BB amp folds its NMOS pair into
  PMOS cascodes.
- The LNA load is about 61 ohm and drops only 0.18 V.
- The LO limiter's high level sets the mixer's switch-source voltage (SW), which must leave the Gm
  units and the bleed their headroom. The switches are wide low-VT devices, so SW stays 0.68 V or
  more at ss_cold with 0.45 mA.
- The BB amp's common-mode reference is VDD/2 from matched poly, so the output swings
  symmetrically at any supply. Its output devices carry 236 uA and keep about 70 uA at 0.35 V peak
  a side, which holds the DAC's full range of about +-150 mV at the output.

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
filter between the mixer and the BB amp keeps that feedthrough at the comparator input to 0.0010 to
0.0083 mV peak (cal bench, code frozen, release 4 run).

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
| BBOUT_P, BBOUT_N | output | baseband | differential baseband output, common mode VDD/2 |
| CLK | input | CLK | calibration clock, CMOS levels |
| CAL_EN | input | asynchronous | a rise that follows a low at three CLK edges starts one calibration, synchronised on CLK |
| RST_N | input | asynchronous | reset, active low, asserted at once at either clock level and released on the second CLK edge |
| DONE | output | CLK | high when a calibration has finished, low once CAL_EN has been seen low |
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
low. A calibration starts on a rise of CAL_EN after CAL_EN has been low at three rising CLK edges,
which holds once DONE has fallen and, after a reset, from the third CLK edge after RST_N rises
(edges while RST_N is low do not count). A level held high through reset therefore starts nothing.
The first synchroniser flop takes the rise at the next rising CLK edge (E0) and turns the LNA off at
once. The second flop, at E1, applies code 100000 with the half step on the N side. The comparator
strobes on the next six rising edges, one bit each, MSB first, and its clock is gated off after the
sixth. Each decision drives its bit through a mux straight away while the next bit is set, so the
baseband has nearly a whole period to settle before the next strobe. On E8 the last bit is
registered, the half step moves to the P side, DONE rises and the LNA returns. DONE stays high until
CAL_EN has been seen low, which is before the LNA can turn off for the next calibration.

| Edge | Time from E0 | Event |
|---|---|---|
| E0 | 0 ns | CAL_EN taken by the first synchroniser flop, LNA off |
| E1 | 40 ns | second flop: code 100000, half step on the N side |
| E2 | 80 ns | first strobe, bit 5 decided and bit 4 set |
| E3 to E6 | 120 to 240 ns | strobes for bits 4 to 1 |
| E7 | 280 ns | last strobe, bit 0 decided, comparator clock gated off after it |
| E8 | 320 ns | bit 0 registered, half step on the P side, DONE high, LNA on |

The first flop can resolve late in its period. Only the second flop's stage samples the LNA
enable, so the search still starts at E1, and the LNA is off by E1 at the latest. The settle
bench holds the first strobe's error to 0.3 mV either way (rows first_strobe_settle and
first_strobe_settle_late).

CAL_EN can rise anywhere in a clock period, so CAL_EN to DONE is 320 to 360 ns at 25 MHz. After a
shorter low a rise still starts a calibration, but it can end later than the specification's
400 ns. A rise before the first CLK edge after RST_N rises starts nothing, and DONE stays low. The
search logic's timing test in Icarus gives done at exactly E8 for CAL_EN 1 ps after an edge,
mid-period and 1 ps before an edge (360, 340 and 320 ns).

DONE and the LNA enable come from flops, so neither can pulse, whatever CAL_EN does. If CLK stops
during a search, the LNA stays off and DONE low until the clock runs on. RST_N restores the
reset state (LNA on, code 100000, DONE low) without a clock.

The LNA's return at E8 gives a short transient at BBOUT. The benches read the residual offset from
60 ns after DONE.

### After power-up

The powerup bench ramps the supply over 1 us and requests a calibration 1.14 us after the ramp
starts. The calibration ends 360 ns later with a residual of 1.18 to 1.44 mV right after DONE and
1.11 to 1.43 mV once every block has settled, as after any other calibration. A calibration can
therefore be requested from the third CLK edge after RST_N rises, as soon as the supply is up, and
it is valid from DONE, 1.5 us after the ramp starts. The slowest block is the LNA current, which
reaches 1 % of its final value 3.96 to 4.54 us after the ramp starts, while the board's 100 pF DC
block charges through the gate-bias resistor. The gain reaches its final value with it.

| Block | Within 1 % after the ramp starts | Unit |
|---|---|---|
| Bias cell | 1.00 to 1.01 | us |
| DAC reference | 1.04 to 1.34 | us |
| Gm reference | 1.51 to 1.54 | us |
| Switched current | 1.65 to 1.69 | us |
| BB amp common mode (within 1 mV) | 1.63 to 1.71 | us |
| LNA current | 3.96 to 4.54 | us |

## Electrical characteristics

Typ is the tt corner without mismatch. Min and Max are taken over tt, ss_cold and ff_hot, and in
the mismatch runs over the ten fixed-seed samples of each corner as well. Every analog figure is
given twice where both were simulated: with the drawn mixer core and DAC array as extracted
(wiring capacitance) and with all blocks on their schematics. Blocks that are not drawn are on
their schematics in both. The limit is the specification's, or a row of our own where marked.

The runs behind the figures, all on 2026-12-23:
- Release 4 run: `signoff run signoff/nitpick_zero.toml` at commit e858a70. Every row was met.
  Its faults check failed because the BB amp fault's patch no longer applied. The patch was
  remade in commit df8db20, whose `.ci/run` on a clean clone ended SIGNOFF PASS on every
  configuration.
- Schematic run, at the same commit: `signoff sim signoff/nitpick_zero.toml channel cal
  --schematic` and `signoff sim signoff/nitpick_zero.toml lna bbamp settle --schematic`.
- Cell runs: `signoff run signoff/mixer_core.toml` and `signoff run signoff/dac_array.toml` at
  commit c2691f7, whose cells are unchanged. Both ended SIGNOFF PASS.
- Model records: `make model-records` on the parameters of the release 4 run, and
  `make two-tone` (Model records).
- Timing test: `make test-sar` (the search logic's timing test in Icarus).

### Channel

Whole channel (channel bench): one calibration from reset, then a -60 dBm tone at 915 MHz with the
LO at 910 MHz.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, 915 MHz RF to 5 MHz differential baseband | extracted core | 30.78 | 32.30 | 32.84 | dB | at least 28 | release 4 |
| | schematic | 30.92 | 32.41 | 32.92 | dB | | schematic |
| Conversion gain over mismatch, reset code, 30 samples (gain bench) | extracted core | 30.22 | | 33.83 | dB | at least 28 (own) | release 4 |
| Residual output offset after one calibration | extracted core | 1.15 | 1.31 | 1.47 | mV | at most 10 | release 4 |
| | schematic | 1.15 | 1.32 | 1.48 | mV | | schematic |
| Calibration time, CAL_EN to DONE, as benched | extracted core | 360.00 | 360.08 | 360.25 | ns | at most 400 | release 4 |
| Calibration time over the CAL_EN phase | logic | 320 | | 360 | ns | at most 400 | timing test |
| Supply power while receiving | extracted core | 11.99 | 13.42 | 15.39 | mW | at most 18 at tt | release 4 |
| | schematic | 11.99 | 13.42 | 15.39 | mW | | schematic |
| LO leakage at the RF pin, no mismatch | extracted core | -178.6 | -175.1 | -172.2 | dBm | at most -60 (stretch) | release 4 |
| Input third-order intercept, two tones, whole channel on transistors | extracted core | | -16.7 | | dBm | | `make two-tone` |
| Input 1 dB compression, from that cubic (IIP3 less 9.6 dB) | extracted core | | -26.3 | | dBm | | `make two-tone` |
| Noise figure, DSB, .noise estimate (model bench) | extracted core | 7.02 | 8.15 | 9.94 | dB | at most 10 (own) | release 4 |
| Power-up to a valid calibration, CAL_EN right after the ramp | extracted core | | 1.5 | | us | | release 4 |
| Power-up to every self-biased block within 1 % | extracted core | 3.96 | 4.30 | 4.54 | us | at most 4.6 (own) | release 4 |

The gain over the band is in Figures: 30.70 to 33.01 dB over 902 to 928 MHz and the three corners. The 1 dB compression point is the cubic's, since the channel
is cubic up to there; the transistor sweep's levels are 6 dB apart and were not used for it.

### Calibration over mismatch

Cal bench: one calibration from reset with the LNA off, then the LNA on and no tone. Ten samples a
corner, 30 in all.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Residual output offset, LNA re-enabled | extracted core | 0.00 | | 3.10 | mV | at most 10 | release 4 |
| | schematic | 0.08 | | 3.00 | mV | | schematic |
| Final code's distance from either end of the range | extracted core | 26 | | 31 | codes | at least 1 | release 4 |
| | schematic | 24 | | 31 | codes | | schematic |
| Output offset before calibration, LNA on, reset code | extracted core | 0.88 | | 24.1 | mV | printed | release 4 |
| | schematic | 0.85 | | 33.1 | mV | | schematic |
| Output shift when the LNA is re-enabled, samples ending two or more codes from the reset code | extracted core (13) | -0.200 | | 0.285 | mV | | release 4 |
| LO ripple at the comparator input, peak, code frozen | extracted core | 0.0010 | | 0.0083 | mV | | release 4 |
| LO at the RF pin with mismatch | extracted core | | | -144.5 | dBm | | release 4 |
| Switched current, LO running | extracted core | 375 | | 444 | uA | | release 4 |
| Comparator offset, staircase | schematic comparator | 0.05 | | 1.48 | mV | at most 3 (own) | release 4 |

The switched current's sigma over the ten samples of a corner is 3.9 to 4.9 % of its mean.

### LNA

LNA bench: the LNA on its schematic with the board's coils and pad, wire loads, and the mixer as
its load, whose core is extracted in the release 4 run.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| S11, worst over 902 to 928 MHz | extracted core load | -19.9 | -19.9 | -13.8 | dB | at most -8 | release 4 |
| Noise figure at 915 MHz, .noise estimate | extracted core load | 1.90 | 2.41 | 3.18 | dB | at most 4.5 | release 4 |
| | schematic | 1.91 | 2.43 | 3.20 | dB | | schematic |
| Gain at 915 MHz, available source voltage to the Gm gate | extracted core load | 11.46 | 12.83 | 13.71 | dB | 10.5 to 15 (own) | release 4 |
| | schematic | 11.61 | 12.96 | 13.82 | dB | | schematic |
| Current through the signal cascode | both | 2.95 | 3.00 | 3.13 | mA | 2.55 to 3.45 (own) | release 4, schematic |
| Current at 1.7 and 1.9 V, -40 and 85 C, each process corner | extracted core load | 2.95 | | 3.15 | mA | 2.55 to 3.45 (own) | release 4 |
| Current over mismatch, 30 samples | extracted core load | 2.59 | | 3.37 | mA | printed (own) | release 4 |
| Gate-bias loop phase margin | both | 89.4 | 89.4 | 93.8 | deg | at least 45 (own) | release 4, schematic |
| Settling after EN rises, current to 1 % and Gm gate to 1 mV | extracted core load | 3.8 | 4.0 | 7.8 | ns | | release 4 |

### Mixer

Mixer bench: the mixer with the LO limiter, its bias and the offset DAC, on the extracted core.

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Switched current | 440.6 | 448.5 | 460.7 | uA | 405 to 495 (design review) | release 4 |
| Switched current with the Gm row at its drawn SA and SB (stress deck, schematic) | 440.5 | 448.5 | 460.6 | uA | 403.6 to 493.4 (own) | release 4 |
| Load resistance | 337 | 380 | 419 | ohm | | release 4 |
| Gm gate swing at which the switches cut off | 52.8 | 56.9 | 62.7 | mV | | release 4 |
| The same at the RF pin | -28.2 | -27.6 | -26.8 | dBm | | release 4 |
| Switched-current loop phase margin | 59.8 | 60.4 | 68.4 | deg | at least 45 (own) | release 4 |
| Gain, Gm gate to the filtered outputs at 5 MHz | 4.70 | 5.13 | 5.13 | dB | | release 4 (model bench) |
| Supply current, mixer and its bias | | 1.15 | | mA | | release 4 |

### Baseband amplifier and comparator input

BB amp bench (with the DAC, the mixer loads, the comparator and the output load) and settle bench
(the first strobe of a calibration). Both hold the drawn cells as extracted in the release 4 run.

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Gain, filtered mixer outputs to BBOUT | extracted cells | 14.19 | 14.44 | 14.68 | dB | | release 4 |
| | schematic | 14.19 | 14.44 | 14.68 | dB | | schematic |
| Bandwidth, -3 dB | extracted cells | 46.0 | 51.3 | 52.1 | MHz | | release 4 |
| Input noise density at 5 MHz, .noise estimate | extracted cells | 7.11 | 8.15 | 9.08 | nV/rtHz | | release 4 |
| Settling to half a DAC step after a step of half the range | extracted cells | 21.8 | 26.8 | 32.1 | ns | at most 40 | release 4 |
| | schematic | 21.8 | 26.7 | 32.1 | ns | | schematic |
| Common-mode loop phase margin | extracted cells | 65.8 | 67.4 | 73.6 | deg | at least 45 | release 4 |
| Input-pair loops, differential and common-mode phase margin | extracted cells | 57.7, 47.1 | 66.1, 49.5 | 73.7, 49.5 | deg | at least 45 (own) | release 4 |
| Output common mode | both | 0.89 | 0.92 | 0.96 | V | | release 4, schematic |
| Supply current | both | 1.05 | 1.05 | 1.06 | mA | | release 4, schematic |
| Saturation margin at the DAC's full range | both | 95.9 | 153.2 | 153.2 | mV | | release 4, schematic |
| First strobe's settling error, start code, LNA off from E0 | extracted cells | 0.001 | 0.009 | 0.012 | mV | at most 0.3 (own) | release 4 |
| | schematic | 0.005 | 0.005 | 0.011 | mV | | schematic |
| The same with the LNA off from E1 | extracted cells | 0.014 | 0.033 | 0.249 | mV | at most 0.3 (own) | release 4 |

### Drawn cells

| Parameter | Netlist | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Mixer core conversion gain, 915 MHz at the Gm gate to 5 MHz across the outputs | extracted | 3.46 | 5.20 | 6.67 | dB | at least 2.4 (own) | cell runs |
| | extracted with resistance | 3.09 | 4.81 | 6.22 | dB | | README, Layout |
| DAC worst step against the average step, over 64 codes, 30 samples | extracted | 0.06 | | 0.23 | steps | at most 0.5 (own) | cell runs |
| Divider quadrature error, I against Q at 910 MHz | extracted | 0.0017 | 0.0071 | 0.0189 | deg | at most 0.5 (own) | divider cell run |

The divider cell run is `signoff run signoff/lo_divider.toml` at commit 3f3f0f5.

### LO divider

The divider belongs to the I/Q front end of release 5 and is not yet in the channel's top, which
takes its LO through the limiter. Its bench drives it from a 1820 MHz LO2 through 2 x 50 ohm at
0.6 V peak differential and loads it with two mixers. The figures are from
`signoff sim signoff/nitpick_zero.toml lo_divider --corner tt --samples 0` at commit 5cca155, on the
extracted divider.

| Parameter | Typ | Limit (own) | Unit |
|---|---|---|---|
| Supply current | 1.92 | at most 2.0 | mA |
| High level at the switch gates, I and Q | 1.689 | 1.57 to 1.79 | V |
| Common mode at the switch gates, I and Q | 1.394 | 1.24 to 1.54 | V |
| Switched current of each mixer | 448.5 | 405 to 495 | uA |
| Lock after the power-up ramp, LO2 running | 0 | at most 40 | ns |
| Lock after a late LO2, running free until then | 1.25 | at most 40 | ns |
| Highest output above the ramping supply | 11.6 | at most 50 | mV |

Without an input the divider runs free, and when the LO2 arrives it locks within the bound above.
Over its input range (1.7 to 2.0 GHz, 0.3 to 1.2 V peak differential, at ss_cold and ff_hot) every
point locks within 1.31 ns of the LO2's arrival, as the record in Divider input range gives.
Q lags I by 90 degrees at the LO. The quadrature error over mismatch (ten samples a corner) is a
row of its own in the sign-off run.

### Model

The real-number model takes its parameters from short block benches on the extracted core at each
corner (the `model` bench). Noise figures are .noise estimates. The model cannot be made on the
schematic, because the bench fails unless the drawn cells are extracted.

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Model conversion gain against the transistors, magnitude | 0.05 | 0.08 | 0.11 | dB | at most 1 | release 4 |
| Input third-order intercept, cascade of two-tone fits | -19.53 | -18.60 | -16.98 | dBm | at least -12 (stretch, missed) | release 4 |
| Input 1 dB compression point, from the cubic | -29.1 | -28.2 | -26.6 | dBm | | model records |
| Input-referred noise density at the source EMF, estimate | 2.54 | 2.98 | 3.77 | nV/rtHz | | release 4 |
| DAC step at BBOUT | 4.23 | 4.80 | 5.35 | mV | | release 4 |
| Half step at BBOUT | 2.07 | 2.35 | 2.61 | mV | | release 4 |
| DAC segment error against the average step, no mismatch | -0.09 | | 0.01 | % | | release 4 |
| Comparator offset, no mismatch | | -0.05 | | mV | | release 4 |
| Comparator noise, rms, estimate | 0.12 | 0.15 | 0.19 | mV | | release 4 |
| Calibration-path noise at the comparator input, rms, estimate | 0.45 | 0.51 | 0.55 | mV | | release 4 |
| Largest residual in 10000 calibrations a corner, noise on | 4.81 | 5.50 | 5.87 | mV | at most 10 | model records |

### Search logic

| Parameter | Value | Limit | Run |
|---|---|---|---|
| Self-checking bench, Icarus: failures in 636 calibrations and 93094 checks | 0 | 0 | release 4 |
| The same bench in Verilator | 0 | 0 | release 4 |
| Unknown outputs after reset, 6000 samples, clock low and high | 0 | 0 | release 4 |
| Setup slack, worst of slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate | 1.395 ns (slow, comparator to code) | at least 0 | release 4 |
| Hold slack, the same, from the flow's report | 0.112 ns | at least 0 | release 4 |
| Violations after detailed routing | 0 | 0 | release 4 |
| Standard cells after the flow, with taps, buffers and clock tree, fill excluded | 169 cells, 1095 um2 | | release 4 |

The bench runs the search logic with the real-number model, whose noise, offsets and segment
errors are set to zero so that the ideal code is known. The offsets step in eighths of a DAC step
over the range, and CAL_EN rises at many phases of the clock period. At each edge of a calibration
the bench checks the LNA enable, the half step, the comparator clock enable and DONE against its
own reference and when they changed, and it counts pulses shorter than a period. It also checks
the six strobe times, the final code against the ideal code, and the residual. Further cases reset
the logic in the middle of a search at both clock levels, release the reset with CAL_EN held high,
drop CAL_EN for one or more edges and raise it again near the end of a search, and stop the clock
in a search at either level. The flow is the stock OpenROAD flow on the kit's high-density cells,
with a 25 MHz clock. The comparator input is timed with a 10 ns maximum and a 0.5 ns minimum input
delay, and the path from it to the code is held to 13 ns.

## Figures

Every plot is made by `make plots` (`doc/plots.py`) from a sign-off run's folder, the schematic
run's folder, the model records and the gain-over-band run. The plots below were made with
`make plots` pointed at the release 4 run and the schematic run named under Electrical
characteristics.

![S11 and noise figure over the band](figures/lna_band.png)

S11 and the LNA noise figure (.noise estimate) over 902 to 928 MHz at each corner, with the LNA
on its schematic and the extracted mixer core as its load. From the release 4 run.

![Conversion gain over the band](figures/gain_over_band.png)

The conversion gain at 902, 915 and 928 MHz with the LO 5 MHz below the tone, at each corner:
the gain bench (the whole channel at the reset code, -60 dBm, no mismatch, extracted core). It
falls by 0.13 to 0.33 dB across the band: 32.41, 32.30 and 32.17 dB at tt, 33.01, 32.84 and
32.67 dB at ss_cold, 30.84, 30.78 and 30.70 dB at ff_hot. From `make gain-band` on 2026-12-23 at
the circuits of commit e858a70.

![Conversion gain over baseband frequency](figures/gain_over_baseband.png)

The conversion gain over baseband frequency at each corner: the whole channel on transistors
(points, four tones at 2.5 to 20 MHz in one run, no calibration, code 32) and the real-number
model (lines). The model is within 0.12 dB of the transistors at 5 MHz and up to 1.6 dB high at
20 MHz. From the `model` bench of the release 4 run.

![Two-tone test of the model](figures/two_tone.png)

The model's two-tone test at tt: the fundamental and the third-order product over the input
power of each tone, with lines of slope 1 and 3 through the lowest two levels, extrapolated to
their intercept at -18.6 dBm. From the `model` bench of the release 4 run. The whole channel on
transistors gives -16.7 dBm (`make two-tone`, Model records).

![One calibration at tt](figures/calibration.png)

One calibration in the channel bench at tt, the extracted core against the schematic: the
differential output, the code on the CODE pins and DONE. The code pins do not all switch at the
same instant, so a change can show a brief intermediate code. From the release 4 run (extracted
core) and the schematic run.

![Residual offset over the mismatch run](figures/residual.png)

The residual offset after calibration (cal bench, LNA re-enabled, no tone) for each of the ten
mismatch samples at each corner, schematic and extracted core side by side, against the
specification's 10 mV limit. From the release 4 run and the schematic run.

![Residual offset over the model's calibrations](figures/residual_histogram.png)

The magnitude of the residual offset in the model's record of 10000 noisy calibrations a corner
(ten mismatch draws of 1000, noise on), in 0.25 mV bins, against the specification's 10 mV. The
largest are 5.50, 4.81 and 5.87 mV at tt, ss_cold and ff_hot. From `make model-records`, Model
records.

![mixer_core](figures/mixer_core.png)

The mixer core as drawn, 26.7 x 29.5 um. Made by `make pictures` from the GDS that `make gds`
draws.

![dac_array](figures/dac_array.png)

The DAC array as drawn, 113.7 x 66.1 um: 63 units and the half-step pair among 45 dummies.
Made by `make pictures`.

## Known misses

These stand on the pending list, with figures from the release 4 run and the model records:
- The calibration-path noise estimate (.noise from 1 MHz, with the latch's own noise) is 1.32 to
  1.69 mV at 3 sigma at the comparator input, against a 1.5 mV term in the residual budget, and
  misses it at tt (1.54 mV) and ff_hot. The budget restated at this release's DAC step sums to
  9.16 mV with it. In the model's records of 10000 calibrations a corner this decision noise
  moves the final code by one step in 8.6 to 9.1 % of them, and the largest residual is 5.87 mV.
- With +-150 mV across the mixer outputs the BB amp's input pair leaves saturation, because the
  stage limits there. The DAC's full range puts only +-15 mV across them.

The stretch row iip3 is missed: the model gives -17.0 to -19.5 dBm against -12 dBm. The mixer's
switches and the BB amp share the intercept (-14.6 to -15.4 and -13.1 to -17.4 dBm at the pin),
and the LNA alone is at +1.0 to +1.8 dBm. The whole channel on transistors gives -16.7 dBm at tt,
1.9 dB above the model. The analysis and three attempts are in Design failures.

The I/Q front end of release 5 is not the product yet. Of its parts only the LO divider is built;
the Q channel, the I/Q top, its logic, its rows and its documents stand on the pending list.

Not characterised: substrate, package and bond-wire coupling of the LO to the RF pin; the routes
between blocks, which are not drawn and stand as estimated wire loads; the blocks other than the
mixer core and the DAC array, which are simulated from their schematics; and wire resistance in
the sign-off runs (the mixer core's RC extraction loses 0.36 to 0.45 dB of core gain).
