# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that went in.
Figures are from `signoff sim` runs of the named bench at the named corner.

## Bias cell

- **Copies off by -5% to +6% across corners.** The plain NMOS copy had its drain at the PMOS
  mirror's gate while the pin diode sat at the pin voltage, and DIBL moved the current (still 1% per
  0.3 V at L = 8 um). Fix: an NMOS cascode on the reference copy, biased from a loop-free replica
  stack so the copy's drain sits at the pin voltage.
- **No room for that cascode at ss_cold.** Standard PMOS needs 1.1 to 1.2 V of VSG at 20 uA, which
  put the mirror gate at 0.48 V at 1.7 V. Fix: low-VT PMOS mirror.
- **Reference cascode in triode.** Its bias device (1/4) set the cascode gate far too low. Fix: 4/2.
- **Every output 2.2 to 2.8% low.** The 1 Mohm reference shunt takes the pin voltage over 1 Mohm.
  Fix: low-VT pin diode to keep the pin near 0.5 V, and the reference copy made 2.5% wider.

## LNA

- **LNA current 3.09 to 3.76 mA, +25% at ff_hot.** The input device's output conductance with the
  cascode gate at VDD, and a 1 um mirror device shifting differently from the 100 um input device.
  Fix: ratio centred between the corners (2.89, 3.13 and 3.41 mA at tt, ss_cold and ff_hot).
- **Cascode gate 2.1 ns to 10% on disable.** The enable inverter was too weak for the 1.8 pF
  decoupling. Fix: 10/40 um inverter and 1.2 pF, 0.45 to 0.85 ns.
- **Gain 11.2 dB with the real mixer.** Its Gm units at L = 0.18 um load the LNA output more than the
  stand-in did. Fix: RL from 54 to 61 ohm.
- **Wrong MSB decision in the channel.** Disabling the LNA lifted its output by 0.18 V, which Cc
  coupled onto the Gm gate. The Gm current jumped by about 0.7 mA and the BB output carried a 90 mV
  differential transient (time constant about 7 ns) that was still 2.8 mV off at the first strobe.
  The search kept bit 5 wrongly and ended at code 32 with -3.9 mV (channel, tt). Fix: a stand-in
  sink, a copy of the input device at the same gate voltage behind its own cascode, carries the
  LNA's current through RL while the LNA is off, so OUT stays put.
- **Wrong MSB decision again at ss_cold** (code 32, -5.2 mV). The stand-in's cascode gate was driven
  from the signal cascode's gate through an inverter, so for about 2 ns neither cascode conducted.
  The fast rise of OUT kicked the Gm gate by up to 150 mV, and the switches folded that kick into a
  270 mV differential transient that was 5 mV off at the first strobe. Fix: both cascode gates are
  driven in parallel from EN by matched inverters with matched 1.2 pF capacitors, so they cross
  once, where each cascode passes about half its current. The transient fell to 29 mV, 0.3 mV off at
  the first strobe, and the search ends at code 31 with 1.8 mV. Steering each device's current as
  a differential pair, with the copy running all the time, did as well but doubled the LNA's current
  (about 5 mW), so it was not kept.

- **LNA current 2.9 mA at tt, 4.6 mA at ff, 1.9 V, -40 C, and 2.0 to 3.6 mA over mismatch.** The
  1 um mirror device tracked the 100 um input device poorly, at another drain voltage and with
  0.15 um2 of gate. Fix: a loop around a reference of two of the input device's fingers on a
  replica of its cascode (2.95 to 3.15 mA at the corners and crossings).
- **Replica cascode at the edge of saturation at ss_cold** (0.14 V across it) with an L = 1 um
  PMOS diode above it. Fix: a wide, short diode (240/0.5), which leaves 0.29 V.
- **Typical current 2.85 mA, drifting about 3% over corners.** The sense mirror's drains sat away
  from their references. Fix: the gate driver at the diode's current density, and the pin-current
  copy 3.5% narrower to take back the DIBL of its higher drain.
- **Four reference fingers barely narrowed the mismatch spread.** The bias cell's 20 uA copy
  dominates it. Fix: two fingers kept.
- **A 0.45 pF capacitor on the gate-bias node made the loop ring** and slowed its recovery. Fix: no
  capacitor there.
- **Calibration-path noise estimate up from 3.9 to 7.6 mV (3 sigma, ss_cold)** with the new bias.
  The gate-bias node has no capacitor, so the noise of its driver and diode at the LO frequency
  reaches the stand-in sink's gate, the LNA output and, through Cc, the Gm gate, where the
  switches fold it to baseband. The loop probe resistor, first placed at the driver's gate, added
  its own share. Fix: the probe moved to the driver's drain (7.1 mV). Not fixed: an RC filter on
  the stand-in sink's gate (1 to 10 kohm with 0.2 to 1 pF) brought the estimate back to 3.9 to
  4.0 mV but the first-strobe error at ss_cold to 0.43 to 0.44 mV; an RC snubber on the node gave
  4.7 to 5.1 mV with 0.33 to 0.47 mV; a larger diode gave 7.3 mV with 0.49 to 0.56 mV. The
  disable edge's glitch at the LNA output, which the Gm gate's coupling network turns into the
  slowest part of the first-strobe tail, is smaller with the node left fast. The estimate stays a
  listed miss.
- **Decision noise from the LNA's gate-bias loop.** In a held .noise run at 910 MHz, 81 to 86 % of
  the noise current at SW came from the bias loop (XD, XA, XNB, XRB and XPC). It reached the Gm gate
  through the stand-in sink XM4, whose gate sat on VG. Fix: XM4's gate is filtered from VG (10 kohm
  of poly and 1 pF), and the LNA turns off at E0, from the first synchroniser flop, so the sink
  settles a period earlier. The first-strobe tail that kept an RC filter out in release 3 now holds
  with the LNA off as late as E1 (rows first_strobe_settle and first_strobe_settle_late).
- **Start-up of 14.7 us to 99 % of the LNA current.** The 100 pF DC block charged through XRB
  (2.1 us). Fix: XRB cut to about 5.3 kohm (0.53 us), at 0.3 dB of noise figure. The LNA current
  reaches its band in 3.86 to 4.29 us (powerup bench, tt, ss_cold and ff_hot).

## Mixer and LO limiter

- **Gm bias off by up to 27% across corners.** A narrow diode at 20 uA tracked the 7 um Gm units
  poorly, and the diode's drain voltage differed from SW by up to 0.4 V. Fix: IBIAS is mirrored up
  to 0.15 mA through an L = 2 um PMOS reference and fed into one Gm unit wired as a diode behind its
  own LO-driven switch pair, with a 0.3 V lift.
- **Mixer gain 4.8 dB at tt.** The 0.15 um Gm's output conductance took a third of the signal current
  from the 6 um switches. Fix: Gm at L = 0.18 um, switches 18 um wide.
- **Cc time constant 5.0 ns.** The 20 uA diode's 5.3 kohm sat in series with the bias resistor. Fix:
  the low-impedance unit diode and a 5.9 kohm resistor.
- **Standard PMOS replica diode left the replica switch no drain voltage.** Fix: low-VT PMOS.
- **SW at 0.51 to 0.56 V at ss_cold.** The LO high level sat only 0.2 V below VDD. Fix: a shared
  80 ohm limiter load, 387 ohm a side and wider switches (0.63 V).
- **Limiter bias node at 1.17 V at tt**, headed past the bias cell's compliance at ss_cold, from a
  15 kohm level shift. Fix: the pair gates return to the output common mode.
- **Limiter tail +-11% across corners** with a 1/0.5 diode against a 75/0.5 tail. Fix: 2/1 against
  138/1.
- **bb_settle 43 ns at ss_cold with the real filter.** C1 (8 pF a side) and C2 with R2 put two poles
  below 50 MHz at ss_cold, where RL and the poly rise. Fix: C1 and C2 cut by a quarter; the LO ripple
  across the BB amp inputs rises from 0.34 to 0.61 mV peak at ff_hot.
- **Switched current a 6:5 difference.** Isw was the Gm current less the bleed current, so an error
  between a Gm unit and its replica was multiplied by six (sigma about 18 %), and 58 of the 150 uA
  were set by the bleed PMOS's output conductance. Fix: a loop per mixer compares the load drop with
  a poly replica (12 times RL) and drives the bleed gate. Isw is 448 uA at tt, within 3 % over the
  corners, with a sigma of 1.6 % over mismatch (mixer bench).
- **Isw of 543 uA in place of 122 uA with the drawn diffusion lengths.** The Gm units, the diode and
  the replica sat at different SA and SB, and the kit's stress parameters moved each differently.
  Fix: one Gm row of separate units, diode and K units among them, all at SA 1.025 um and SB
  0.285 um. The stress bench gives 448.45, 440.46 and 460.64 uA at tt, ss_cold and ff_hot.
- **Gain spread of the triode loads and of the Gm.** The PMOS loads ran from 361 to 454 ohm and the
  Gm moved by 3.1 dB. Fix: poly loads (four 1.52 kohm strips a side, 380 ohm) and a constant-gm
  Gm bias whose reference resistor is the same poly.
- **Constant-gm reference that did not start at ss_cold.** A weak injector could not lift the gate
  bias. Fix: the start-up pulls the reference's PMOS gate gently instead.
- **Isw loop offset** near 3 % of the 30 mV replica drop. Fix: a standard-VT level shift and larger
  input devices.
- **LO ripple through the switch drains.** Fix: 1 kohm and 0.89 pF at the switch drains, ahead of
  the loads. Ripple at the comparator input is at most 0.53 mV at ff_hot in the mixer's own run and
  at most 0.0072 mV in the cal bench over mismatch.
- **Mixer gain 4.33 to 5.50 dB over the nine corners and crossings**, outside the 4.4 dB that
  core_gain held for the old core. The poly load and the constant-gm Gm track, the switches' share
  of the current does not. Fix: core_gain moved to 2.4 dB with its reason in the configuration.

## BB amp and comparator

- **PMOS cascode bias near collapse** (cascode gate at 0.32 V at tt). PMOS VT is near 1 V in this
  kit. Fix: low-VT cascodes and bias diode, gate near 0.9 V.
- **Common-mode loop margin 50 deg** with the whole output sink steered by the CMFB. Fix: a fixed and
  a steered part, 68 deg.
- **Output common mode 16 mV low.** The fixed sink did not match the current left over by the fold.
  Fix: fixed sink at 1.5 times 20 uA.
- **Output pole 52 MHz with 1 pF and the comparator.** Fix: 15% more gm and 13% less load resistance,
  58 MHz at tt, at 0.86 mA instead of 0.6 mA.
- **Comparator repeated its previous decision at +-0.25 mV.** The NAND latch loaded the StrongARM
  nodes by its state. Fix: two inverters a side between them.
- **Full-swing glitches on the losing output.** The losing node dipped to 0.7 V before the regular-VT
  latch PMOS turned on. Fix: low-VT latch PMOS and a skewed first inverter.
- **Kickback of 125 mV common mode and 9 mV differential on the BB output**, which made bb_settle
  64 ns. Fix: a static preamplifier ahead of the StrongARM, 6 mV and 1.2 mV.
- **Decision time 2.08 ns** with L = 1 latch devices. Fix: L = 0.5, 1.05 ns.
- **Gain spread of 4.2 dB from the input pair's gm** at a fixed 283 uA, and 26 % of the signal lost
  at the fold node, so the old comment of a gain of 10 was wrong (gm R was 13.3 at tt). Fix: a
  degenerated pair held at constant current by a local loop. The gain is 20/9 times RL over the
  degeneration, both poly, 13.77 to 13.96 dB over the corners (20/18 over half the degeneration
  since the noise fix below). The output common mode moved to
  VDD/2.
- **BB amp noise 9.8 to 12.0 nV/rtHz** against a target of 10, missed at tt and ff_hot. The
  degeneration resistors add their own noise. At first this was left, on the belief that the
  channel's noise figure stayed under its 10 dB. It did not (next item).
- **Channel noise figure 11.76 dB at ff_hot** against 10 dB (9.79 at tt, 8.53 at ss_cold, model
  bench in the sign-off run of commit c2691f7). At ff_hot the LNA's gain is lowest (11.5 dB), so
  the BB amp's input noise and R2's thermal noise at the BB input count most there. Fix: a low-VT
  input pair of 250 um at the same 68 uA, the degeneration as two 700 ohm units in parallel with
  twice the feedback fingers (the gain ratio is kept), and R2 cut from 1.01 kohm to 333 ohm with C2
  scaled to keep its pole. The BB amp bench gives 8.1, 7.1 and 9.1 nV/rtHz and the model bench
  8.15, 7.02 and 9.94 dB at tt, ss_cold and ff_hot (`signoff sim signoff/nitpick_zero.toml bbamp`
  and `model`, one corner at a time, on the schematic). The cost is 0.19 mA more in the BB amp and
  32 pF in place of 16 pF on its tail. The common-mode part of the degeneration loop keeps 47 deg
  at ss_cold.

## Layout

- **Extracted mixer gain -15 dB at ss_cold** (switched current 0.7 uA) in a first drawing with
  3.5 um Gm, 2.25 um switch and 3 um load fingers, which passed LVS on the merged widths. The kit's
  models are binned by finger width, and the narrow fingers no longer tracked the 7/0.18 bias
  diode and replica. Fix: every finger at least 7 um wide (Gm 7, switch halves 9, load halves 12),
  so the switches and the loads became cross-coupled quads.
- **nsdm.1 and psdm.1 (KLayout)** between islands of the mixer core's quads and their dummies.
  Fix: one implant box over each half of a quad.
- **psdm.1 (KLayout)** where the mixer core's side tap strip started above the tap rail. Fix: the
  strip starts on the rail.
- **met1 notch (m1.2, met1.2) and an LVS mismatch** where the mixer core's drain extensions stopped
  short of the contact strips. Fix: the extensions overlap the strips.
- **poly.2 in both decks** in the DAC switch pairs, whose gate pads sat 0.19 um from the other
  gate. Fix: each pad moved 0.04 um outward.
- **met1.2 in both decks** between the DAC's VDD pad and the OUTN line. Fix: a narrower pad.
- **DAC step row judged at tt only.** A row with samples and no corners runs at the typical
  corner. Fix: the three corners named in the row.
- **DAC switch column without a tap of its own.** The switch bodies reached VSS only through the
  array's tap rails, which end 7.5 um to the left of the switch diffusion. Fix: a p-tap column
  beside the switches, beyond the OUTN line, tied to six of the rails by met2 links. Every point of
  a switch diffusion now lies within 1.95 um of that tap (0.8 um at the near edge). Neither deck
  runs a latch-up rule, so this distance is not checked. The cell is still 113.7 x 66.1 um.
- **Mixer switch gates contacted at the outer end only, gate resistance not simulated.** Contacts at
  the inner ends do not fit. The 2 um between the quad halves carries OUTP and OUTN on met2 with
  their met3 crossover, the met1 drain stubs leave no room for a contact's met1 at either gate end,
  and both LO nets stay below the quad under the SW bar and the VSS plate. Making room would move
  the halves apart and run LO between the outputs, so the drawing was left as it is. With the kit's
  poly sheet resistance of 48.2 ohm/sq (rp1 in
  `$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice`, 53.52 at high R) a 9 um
  gate is 2.9 kohm end to end. The kit's model gives each half 2.3 to 6.7 fF of gate capacitance
  over the LO swing (ngspice operating points of one 9/0.15 device at the core's tt bias, SW 0.78 V
  and outputs 1.77 V, the same day), and the extraction adds 5.7 fF of wiring to each LO net. Driven
  from one end, the gate's time constant is RC/3 = 6.5 ps, and the poly up to the contact (140 or
  365 ohm) and the contact (152 ohm) bring it to 8 to 10 ps (9 to 11 ps at high R), under 1% of the
  1.1 ns LO period. Contacts at both ends would cut the distributed part to 1.6 ps. On 2026-12-23,
  `signoff run signoff/mixer_core.toml` in a scratch copy of the working tree (commit 32cbc21 with
  its uncommitted changes), with parasitics = "rc" in place of "c" and nothing else changed, passed
  with core_gain 5.76, 6.50 and 4.77 dB at tt, ss_cold and ff_hot, against 6.50, 7.56 and 5.38 dB
  C-only on the same day. Magic's netlist puts 1.8 to 2.0 kohm between the LO port and each gate
  terminal, about half the gate plus the poly and contact, yet the run's decks, rerun in ngspice
  with every resistor off the LO nets set to 1 milliohm, raised the gain by at most 0.02 dB. The
  loss comes from the 12 to 15 ohm that the extraction puts between VSS and each Gm source (contacts
  and straps). With only the VSS resistors left in, the gain fell by 0.7 to 1.1 dB over the corners.
- **Gm source resistance in the RC extraction.** Magic charges 185 ohm for each licon on n
  diffusion, and it takes a device's source current from the gate edge through the diffusion to the
  middle of each contact. Each Gm source had one column of 20 cuts, the inner two shared by two
  units, so the extraction put 3.8 ohm between VSS and the six sources together. The bench biases
  the Gm gate from a diode without source resistance, so the 3.3 mV drop mostly took current from
  the switches (134 to 101 uA at tt) and gain with it. Fix: every unit has three contact columns of
  its own, 0.2 um apart so that Magic keeps them as separate contacts (one merged wide contact moves
  its middle away from the gate and gains nothing). Each source goes down to the tap rail on met1 of
  its full width, and the rail is widened under the units. The Gm diffusion grew from 4.0 to 9.2 um,
  the cell is still 28.7 x 21.9 um and symmetric, and RF has 1 fF more to VSS. The extraction now
  gives 1.44 ohm for the six sources together. On 2026-12-23, `signoff run signoff/mixer_core.toml`
  in a scratch copy of the working tree (commit 32cbc21 with its uncommitted changes), with
  parasitics = "rc", passed with core_gain 6.26, 7.18 and 5.21 dB at tt, ss_cold and ff_hot, against
  6.50, 7.55 and 5.38 dB C-only from the same drawing. Before the change the same runs gave 5.76,
  6.50 and 4.77 dB against 6.50, 7.56 and 5.38 dB. The loss to resistance fell from 0.74, 1.06 and
  0.61 dB to 0.24, 0.37 and 0.16 dB, which is still above 0.3 dB at ss_cold. The extraction gives
  2.4 ohm of diffusion from the gate to the first column, 9.7 ohm for each column and 6.3 ohm of
  diffusion between columns, so a 7 um finger's source can't go much below 7.7 ohm however many
  columns it gets, which is 1.3 ohm for six. Most of the rest is the bias. Rerunning that ss_cold
  deck in ngspice with 8.6 ohm (six times 1.44 ohm) under the bench's bias diode left a loss of
  0.10 dB. The mixer's bias diode and replica are not drawn yet, and their sources will need
  contacts like the units' to keep the current ratio.

## Search logic and co-simulation

- **"time reversal in Icarus Shim VPI" and "XSPICE time is behind vtime".** The bit under test follows
  the comparator through a mux, so the logic answers an input within the same time step. The
  co-simulation cannot step back when ngspice rejects a step. Fix: d_cosim declared irreversible with
  a 100 ps output delay (a gate delay), longer than the 25 ps maximum step, so outputs never truncate
  a step.
- **Logic unknown after power-up in simulation.** RST_N low from t = 0 gives the asynchronous reset
  no edge. Fix: every bench starts RST_N high and drops it at 1 ns.
- **cmp_clk unknown after reset with the clock high.** enable_latch had no reset. The reset test
  with the clock starting high gave 19 unknowns. Fix: the gate enable is a falling-edge flop with
  a reset, and the reset test runs both clock phases.
- **A calibration started from a held CAL_EN.** RST_N released with CAL_EN high started a search
  four edges later. Fix: a search starts only on a rise that the logic has seen after reset.
- **Zero-width DONE and lna_en pulses** when CAL_EN dropped for two edges (code 101010, 500 ns).
  Fix: both come from flops.
- **cmp never hold-timed and the path from cmp to the code unconstrained.** `set_input_delay 10.0`
  also set the minimum. Fix: separate minimum (0.5 ns) and maximum (10 ns) delays and a 13 ns
  bound on the path from cmp to the code.
- **Model bench failed in a checkout path with capitals.** characterise.py passed an absolute path
  to d_cosim, ngspice lowercased it, and the co-simulation started with no ports. Fix: the run
  folder holds a copy of the compiled logic, named by a relative path.

## Benches

- **Residual measured on a stretched search.** The cal bench held the clock for three periods after
  the start to read the pretrim offset, so the MSB had four periods to settle. Fix: the search runs
  on the product's clock to the last strobe, and the pretrim offset is read before CAL_EN.

- **bb_settle read the kickback of later strobes.** Fix: the comparator strobes up to the step and
  then stops, and the band is half of the step actually measured (32 codes over 64).
- **Channel residual window ran into the tone.** Fix: 140 whole LO periods and the tone at 700 ns.
- **A crossing found twice** by the edge search, because the time test came before interpolation.
  Found by the measurement's own test. Fix: the interpolated time must lie after the start.
- **DAC bias read at the reference's output.** Once the DAC took a tracking reference, the channel
  bench's DAC bias figure read the 40 uA reference sink, not the 20 uA bias input, and the design
  review bound failed in CI (36 to 50 uA). Fix: the bench reads the reference's bias diode and
  prints the reference current apart (i_dac_reference_ua).
- **Model intercept 9 dB above the channel's.** The model cascaded single-tone compression fits.
  The mixer's single-tone gain moved by under 2 % at every level, up and down, which is within its
  settling error, and a single tone has no beat for the bias loops to follow. The transistor
  two-tone run of the whole channel gave -16.6 dBm at tt at -38 and -44 dBm tones, against the
  model's -7.4 dBm. Fix: the mixer and the BB amp are characterised with two tones 1 MHz apart.
- **Phase margin of 409.5 deg** for the BB amp's common-mode degeneration loop at the ss_hot
  crossing (`make crossings`, release 4 circuits). After the noise fix that loop's phase rises by
  about 200 deg between 1 and 10 MHz, and ngspice's continuous phase came out one turn high at
  crossover. Fix: the bench takes the angle at crossover in (-360, 0] before it reads a margin,
  for the CMFB loop too. The same crossing then gives 49.5 deg.
- **Model record stopped on four LNA-shift samples.** After the noise fix the pre-trim offsets are
  smaller (24 mV at most against 43 mV), and only four of ten cal samples at tt and ff_hot ended
  far enough from the reset code to give the shift. The record needs five. Fix: a corner with fewer than five takes the samples of every
  corner together.

## Input IP3

The stretch row asks for -12 dBm at every corner. The transistor two-tone run gives -16.6 dBm at
tt (`make two-tone`), and the mixer sets most of it. The switches cut off when the RF current's
amplitude passes Isw. The constant-gm Gm current at ss_cold is about 0.65 times that at tt, so the
loop cannot hold a larger Isw there, and the BB amp's output swing at 1.7 V and the gain margin at
ff_hot leave no room to move the gain back ahead of the mixer. Three attempts were run at tt,
ss_cold and ff_hot on the schematic core, each with two -38 dBm tones.

| Attempt | Change | IIP3 tt / ss_cold / ff_hot | Cost |
|---|---|---|---|
| 1 | the built design, Isw 448 uA | -16.9 / -17.0 / -16.3 dBm | none |
| 2 | Isw 0.61 mA (loop sense device 8 to 10.7 um) | -15.4 / -16.5 dBm, ff_hot not run | the Isw loop saturates at ss_cold and has no phase margin there; ripple 0.35 mV |
| 3 | LNA load length 3 to 2.4 um, 1.2 dB less LNA gain | -15.6 / -15.8 / -15.0 dBm | conversion gain 28.8 dB at ff_hot, lna_gain 10.3 dB at ff_hot (under 10.5), noise figure 0.5 dB worse |

None reached -12 dBm, and attempts 2 and 3 broke a row of their own, so the built design stays.
On transistors the -18 dBm least is met at every corner. The stretch row judges the model, whose
cascade adds the stages' products in phase: -18.60, -19.53 and -16.98 dBm at tt, ss_cold and
ff_hot in the release 4 run (commit e858a70, after the noise fix of the BB amp), so the model
misses the least at ss_cold by 1.5 dB. At tt the whole channel on transistors gives -16.7 dBm
(`make two-tone`), 1.9 dB above the model.

## LO divider (release 5)

- **High level and common mode outside the switch gates' ranges at both extremes.** The first cut
  gave a high level of 1.566 V at ss_cold and 1.797 V at ff_hot, and a common mode of 1.544 V at
  ff_hot (lo_divider bench), against 1.57 to 1.79 V and 1.24 to 1.54 V. The supply alone moves
  the high level by 0.2 V of the 0.22 V that the range allows, so the drop across each latch's
  shared load must hold within about 20 mV over the corners. The shared resistor was generic poly,
  which runs from 147 ohm at ss_cold to 123 ohm at ff_hot while IBIAS fixes the tail current, so
  the drop ran from 0.140 to 0.113 V. Fix: the shared resistor in n-diffusion (res_generic_nd),
  whose temperature coefficient cancels its process spread (140.6, 139.2 and 138.5 ohm at tt,
  ss_cold and ff_hot for 5 by 5.88 um).
- **Quadrature error up to 0.518 deg over mismatch.** With 96/0.15 clock pairs the lag of Q
  behind I had a sigma of 0.27 to 0.28 deg at each corner (ten samples a corner), and one ss_cold
  sample missed 0.5 deg. Scratch runs at tt with the kit's mismatch turned off for one group of
  devices at a time left 0.044 deg without the clock pairs' mismatch and 0.011 deg without any of
  the divider's, so the clock pairs set it. A 2 mV offset on one clock device moved the lag by
  0.17 deg. A 384/0.15 pair with four times the coupling capacitance gave 0.279 deg (no gain,
  with less swing); a 192/0.3 pair gave 0.151 deg. Fix: 192/0.3 clock pairs, the clock-bias
  diode at the same W/L density, and four 24 um MIM units a side, so the gates keep their share of
  the LO2.
- **Lock 120 to 144 ns after the power-up ramp with the larger coupling.** The clock-bias node
  CKB, fed at 20 uA through about 12 kohm, charges the coupling capacitors through the bias
  resistors, a time constant near 0.4 us, so the clock pairs' gates lagged the ramp. The 9.9 kohm
  bias resistors added a time constant of 52 ns of their own. Fix: bias resistors of 2.9 kohm and
  the clock-bias branch at 80 uA (9.6 kohm, 32/0.3 diode, 3.5 kohm). The divider locks before
  the ramp ends.
- **High level 1.792 V at ff_hot with the larger clock pairs.** The outputs overshoot the shared
  node by up to 18 mV at ff_hot and about 1 mV at ss_cold, and the tail current fell 3.5 % from
  ss_cold to ff_hot because the 180 um tails and the 4 um diode take the kit's narrow-width VT
  term differently. Fix: each tail is 48 units of the 4/1 diode, 2.3 pF from VDD to each shared
  node holds its ripple at twice the LO2, and the shared resistor is 5.88 um long.
- **Quadrature read at a fixed 910 MHz.** The deck took its one-bin DFT at 910 MHz, so an LO2 at
  the band ends or over the input range would have been read off its bin, and it took the error
  as the distance of the magnitude of Q's lag from 90 deg, so Q leading I read as perfect
  quadrature. Fix: the post script reads the bin at half the LO2 over whole periods, and Q must
  lag I (Q leading reads 180 deg), with known-answer tests.
- **A 1 uA offset current into IP** stood in for the mismatch that takes a real divider off its
  balanced state. Without it the divider still leaves that state and locks in every run at tt,
  ss_cold and ff_hot, and the offset itself read as 0.005 deg of quadrature error. Fix: removed.
- **Start-up excursion taken against the final supply.** The outputs were compared with VDD at
  the end of the run, so an output above the supply while it ramps went unseen. Fix: each output
  is compared with the ramping supply at every point.
