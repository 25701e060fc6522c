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
filter between the mixer and the BB amp keeps that feedthrough at the comparator input to 0.09 to
0.30 mV peak (cal bench, code frozen, sign-off run of commit 7a234d2).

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

## Figures

Every plot is made by `make plots` (`doc/plots.py`) from a sign-off run's folder and, for the
schematic side, from `signoff sim signoff/nitpick_zero.toml channel cal --schematic --out
build/schematic`. The runs behind each figure of this draft are named below it.

![S11 and noise figure over the band](figures/lna_band.png)

S11 and the LNA noise figure (.noise estimate) over 902 to 928 MHz at each corner, with the LNA
on its schematic and the extracted mixer core as its load. From `signoff sim
signoff/nitpick_zero.toml lna --corner tt`, and the same at ss_cold and at ff_hot with
`--samples 0`, on commit 32cbc21 with the LNA bench's band sweep added in the working tree,
2026-12-23.

The conversion gain over baseband frequency, transistors against the model at each corner
(`figures/gain_over_baseband.png`), is not drawn yet, because no run has held the model bench.

![One calibration at tt](figures/calibration.png)

One calibration in the channel bench at tt, the extracted core against the schematic: the
differential output, the code on the CODE pins and DONE. The code pins do not all switch at the
same instant, so a change can show a brief intermediate code. The extracted side is from the
sign-off run (`signoff run signoff/nitpick_zero.toml`) of a clone of commit 32cbc21, 2026-12-23.
The schematic side is from `signoff sim signoff/nitpick_zero.toml channel cal --schematic` on
commit 32cbc21, 2026-12-23.

![Residual offset over the mismatch run](figures/residual.png)

The residual offset after calibration (cal bench, LNA re-enabled, no tone) for each of the ten
mismatch samples at each corner, schematic and extracted core side by side, against the
specification's 10 mV limit. From the same two runs as the calibration above.

The model's two-tone test at tt (`figures/two_tone.png`) is not drawn yet either. It will show the
fundamental and the third-order product over input level, and lines of slope 1 and 3 through the
lowest third of the levels, extrapolated to their intercept.

![mixer_core](figures/mixer_core.png)

The mixer core as drawn, 28.7 x 21.9 um. Made by `make pictures` from the GDS that `make gds`
draws, as committed with a963a4f (2026-12-23).

![dac_array](figures/dac_array.png)

The DAC array as drawn, 113.7 x 66.1 um, 72 unit places in a 9 by 8 core inside a ring of dummies.
Made by `make pictures`, as committed with a963a4f.

## Known misses

These stand on the pending list, with figures from the sign-off run of commit 7a234d2:
- The calibration-path noise estimate (.noise) is 3.3 to 7.1 mV at 3 sigma at the comparator
  input, against a 1.5 mV term in the residual budget.
- The shift at BBOUT when the LNA is re-enabled is -0.37 to 1.11 mV over the 21 samples whose
  final code lies two or more codes from the reset code, against a 1.0 mV term (ss_cold sample 8).
- With +-150 mV across the mixer outputs the BB amp's input pair leaves saturation, because a gain
  of 10 limits there. The DAC's full range puts only +-15 mV across them.
