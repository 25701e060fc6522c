Design review
=============

The plan was reviewed before any design work, and a second review of the plan and the
specification followed. Each case below was worked by hand from the plan. The table gives the
failing case, its severity, the fix that the design carries, and the test or run that covers it.
Figures name the run that made them. "Sign-off run" means ``signoff run signoff/nitpick_zero.toml``
at tt, ss_cold and ff_hot. Cases R3 to R6 and P1 to P5 come from a review of the first cut, which
read its netlists and waveforms and worked each case with a simulation or an ngspice probe. Cases
R7 onwards come from a review of release 3 that read its netlists and ran probes, and Q2 to Q4 from
the review of the release 4 and 5 plan. "Release 4 run" is the sign-off run of commit e858a70
(2026-12-23), with ``tests/review_figures.py`` run on its folder. Every row of that run was met. Its
faults check failed because the BB amp fault's patch no longer applied. The patch was remade in
commit df8db20, whose ``.ci/run`` on a clean clone ended SIGNOFF PASS on every configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Six plain decisions over (2 code - 63) units truncate, so the residual can reach a whole
       step. A 6.35 mV step and -9.4 mV before trim end at code 32 with -6.23 mV.
     - serious
     - A half-step cell sits on the N side during the search and moves to the P side at done, so
       the residual lies within half a step. Step 4.8 mV, range +-150 mV at the output.
     - ``tests/sar_residual_test.sv`` (Icarus): offsets swept over the trim range in sixteenths
       of a step, with 4.8 and 6.35 mV steps, and -9.4 mV as a named case. 1988 runs, 0
       failures. On transistors, the rows residual and function.
   * - F2
     - With two synchroniser flops, a state that sets the code on the next edge, six strobes and a
       registered done, CAL_EN just after an edge gives done after 400 ns.
     - serious
     - The second flop's output turns the LNA off and applies the start code at once. Strobes at
       E2 to E7, done at E8.
     - ``tests/sar_timing_test.sv`` (Icarus): CAL_EN 1 ps after an edge, mid-period and 1 ps
       before an edge give done exactly at the eighth edge after capture, six strobes, and
       360, 340 and 320 ns. The channel bench places CAL_EN 0.6 ns after an edge (row cal_time).
   * - F3
     - The mixer's gain and headroom tables disagreed. A resistive load sized for low gain leaves
       the mixer outputs near VDD, where a plain NMOS baseband pair leaves saturation at ff_hot.
     - serious
     - Triode PMOS loads near 400 ohm hold the mixer outputs about 40 mV below VDD. The BB amp
       folds an NMOS pair into PMOS cascodes. Release 4 replaced the triode loads with poly strips
       of 380 ohm at tt, held at about 90 mV of drop by the switched-current loop (Q3), and moved
       the BB amp's output common mode to VDD/2 (R12).
     - The mixer bench prints RL, the output common mode and the 5 MHz gain at each corner. The
       BB amp bench prints the least VDS - VDSAT of every BB amp device at +-15 mV across the
       mixer outputs, which is +-150 mV at the BB output, the DAC's full range. The review's
       literal case, +-150 mV across the mixer outputs, drives any stage with a gain of 10 into
       limiting (the outputs stop near +-330 mV), so the input pair leaves saturation by about
       120 mV. That case is printed as ``sat_margin_150_mv`` and is a listed miss. In the release 4
       run the margin is 87.8 mV or more over the DAC's range and -118.5 to 19.1 mV in the
       literal case.
   * - F4
     - Through the RF pin, Lg and the pad, the LNA's gate was tied to the 50 ohm source at DC, so
       the LNA was off. A mirror-side enable behind a DC block takes about 1 us.
     - serious
     - A 100 pF DC block in every RF bench. EN pulls the cascode gate low, so the input bias
       never moves. A stand-in sink carries the LNA's current through its load while it is off,
       so the LNA output and the mixer's Gm gate stay put. Without it, bit 5 was decided wrongly
       in the channel bench (a simulation finding, in the failure notes).
     - The LNA bench prints the LNA current at each corner and the settling of the signal
       current and the Gm gate after EN toggles. The channel bench prints the signal current at
       the first strobe and the Gm gate's error at the first strobe and at the start of the
       residual window.
   * - F5
     - One 20 uA pin fed five mirror inputs through a top that only wires blocks, so each got
       about 4 uA and S11 was about -5.8 dB.
     - serious
     - The bias cell takes the pin current in one diode and gives each block a cascoded copy.
     - The channel bench prints each block's bias current (each within 5% of 20 uA).
   * - F6
     - The comparator's input loaded the BB amp's output, so the poles split and the comparator
       input was 5 to 11 mV off at the strobe.
     - serious
     - The filter's third pole moved to the mixer output (R2, C2). The BB amp is designed with the
       comparator and the output load in place.
     - Row bb_settle, read at the comparator input with the comparator in place and clocked, the
       real mixer, the offset DAC and the specified output load.
   * - F7
     - The LO ripple was budgeted at typical only. At ff_hot the poles rise and the switched
       current, a difference of 0.9 and 0.75 mA, rises 24%.
     - serious
     - Gm and bleed currents come from one replica held at the SW voltage. Ripple budgeted at
       ff_hot, 0.5 mV peak. Release 4 sets the switched current with a loop instead (Q3).
     - The mixer bench prints the switched current at each corner. The cal bench prints the
       910 MHz peak at the comparator input with the code frozen, in the pause between the
       last strobe and done (``lo_ripple_mv``), at every corner and sample: 0.09 to 0.30 mV in
       the sign-off run of commit 7a234d2, and 0.0010 to 0.0083 mV in the release 4 run, whose
       switch drain filter adds a pole that the DAC's step does not pass.
   * - F8
     - The residual budget had no term for noise at the comparator's decisions.
     - serious
     - A 3-sigma noise term of 1.5 mV, as a .noise estimate.
     - The calnoise bench (.noise estimate, LO stopped): the balanced path plus the switched
       current's white noise folded from the LO frequency. In the sign-off run of commit
       7a234d2 it gives 3 sigma of 3.3 to 7.1 mV at the comparator input over the corners
       (ss_cold worst), against the 1.5 mV term, a listed miss in ``tests/review_figures.py``
       and on the pending list. It was 2.4 to 3.9 mV before the LNA bias was rebuilt (R4); the
       cause and the attempts to bring it back are in Design failures. The model's
       calibration record (``make model-records``, 10 mismatch draws of 1000 calibrations a
       corner, noise from the .noise estimates) puts the term at the residual at 5.4 to 10.6 mV
       (3 sigma): the noise moves the final code by one step in 23 to 27 % of the calibrations,
       and 11 of the 10000 at ss_cold end above 10 mV (largest 12.5 mV). See the model records.
       Release 4 took the noise back under the budget's reach (R7, R9, Q4): 1.32 to 1.69 mV in
       the release 4 run, still over the 1.5 mV term at tt and ff_hot and listed as
       noise-budget.
   * - F9
     - With the LNA on, LO at the RF pin of -60 dBm makes up to 20 mV of DC that the search, run
       with the LNA off, never sees.
     - moderate
     - An internal target of -86 dBm of LO at the RF pin.
     - The cal bench prints the output DC at the final code with the LNA off (the half step still
       applied, since it leaves at the same edge as the LNA returns) and on, the shift with the
       measured half step taken out, and the LO at the RF pin. In the sign-off run of commit
       7a234d2 the shift was -0.37 to 1.11 mV in the 21 samples whose final code lay two or more
       codes from the reset code (the others cannot give the step). The largest, at ss_cold
       sample 8, is over the 1 mV term and is listed (lna-shift). The LO at the pin stayed below
       -145 dBm. In the release 4 run the shift is -0.200 to 0.285 mV over the 13 such samples,
       so lna-shift left the pending list.
   * - R1
     - BBOUT had no specified load. A 2 pF load a side slows the output pole to about 11 ns, and a
       16-step move is about 6 mV off at the next strobe.
     - serious
     - The interface table states the load the channel drives: at most 1 pF a side and at least
       100 kohm across. The BB amp's output pole is sized with it and with the comparator.
     - The load is connected in the channel, cal, bbamp and calnoise benches.
   * - R2
     - Gain and residual rows can pass on the schematic core while the specification binds them
       on the extracted core.
     - serious
     - The mixer core and the DAC array are drawn. Each has a configuration of kind analog (DRC
       in KLayout and Magic, LVS, extraction, one row on the block), and the sign-off
       configuration gives both their layout key, so every bench that holds them simulates the
       netlists extracted in the same run. A missing layout fails the run.
     - Rows channel_extracted and cal_extracted hold the number of drawn cells that the channel
       and cal runs simulated from extraction at 2 (see P3).
   * - R3
     - The residual row was measured on a stretched search. The cal bench stopped the clock for
       three periods after the start, so in the mismatch run the MSB was decided after four
       periods of settling instead of one.
     - serious
     - The cal bench runs the search on the product's 25 MHz clock from the capture of CAL_EN to
       the last strobe. The pretrim offset is read before CAL_EN, at the reset code with the
       half step on the P side and the LNA on. The clock pauses only between the last strobe
       and done, which delays the registering of bit 0 alone.
     - Rows residual and trim_range. The post-script fails unless E0 to E7 are whole clock
       periods apart (``check_periods``, with its own tests).
   * - R4
     - The LNA's bias did not track. Its mirror was a 1 um by 0.15 um device against the 100 um
       input device at another drain voltage, so the LNA drew 2.9 mA at tt, 3.4 mA at ff_hot and
       4.6 mA at ff, 1.9 V, -40 C, and 2.0 to 3.6 mA over ten mismatch samples at tt.
     - serious
     - The gate bias comes from a loop around a reference of two of the input device's 5 um
       fingers at its current density, whose drain sits on a replica of the cascode with its
       gate at VDD, so it follows the input device's drain. The loop compares a fifteenth of the
       reference current with the 20 uA pin current.
     - Rows lna_current (2.55 to 3.45 mA at each corner), lna_current_crossings (the same at 1.7
       and 1.9 V, -40 and 85 C at each corner), lna_current_spread (printed over the mismatch
       samples) and lna_bias_pm (the loop's phase margin, at least 45 deg).
   * - R5
     - The first strobe was not settled at ss_cold: the baseband was about 0.6 mV from where it
       settles, against the 0.3 mV settling term. The tail was the LNA's mirror node, kicked
       about 9 mV on disable and recovering with 1.8 pF against 4.3 kohm (7.7 ns).
     - moderate
     - The rebuilt gate-bias node has no capacitor and is held by the loop, with a recovery time
       constant of 1.5 to 2.1 ns. One more clock period is not available (cal_time would reach
       400.3 ns) and smaller filter capacitors raise the LO ripple, so neither was used.
     - The settle bench holds the start code after E1 and prints the first strobe's error
       against the settled value; row first_strobe_settle, at most 0.3 mV at each corner.
   * - R6
     - F3's case gave +-150 mV across the mixer outputs. That is the DAC's range at the BB
       output; the BB amp's input sees +-15 mV.
     - minor
     - The case was mis-stated. The bbamp bench covers the DAC's full range at the input.
     - ``sat_margin_mv`` in the design review's bounds. The literal case stays printed as
       ``sat_margin_150_mv`` and on the pending list as sat-margin-150.
   * - P1
     - rx_i.sp and offset_dac.sp included their leaves inside the .subckt body. ngspice takes a
       nested definition before a global one with no warning, so a deck would still simulate the
       schematic leaf after the extracted netlist was included.
     - serious
     - Parents include their leaves at file level, outside every body.
     - ``tests/test_netlists.py`` fails on an .include inside a body; rows channel_extracted and
       cal_extracted.
   * - P2
     - No row catches a circuit slip through the model, since model_gain compares the model with
       the same slipped transistors.
     - serious
     - Row lna_gain holds the LNA bench's gain, which the model takes as its LNA gain, to 10.5
       to 15 dB at each corner. Fault ``lna_load_width``: the LNA's load strips at twice their
       width.
     - The fault, applied to a copy of commit 32cbc21 and run with ``signoff sim`` at the three
       corners, gives an LNA gain of 6.83 (tt), 7.74 (ss_cold) and 5.48 dB (ff_hot), 5.9 dB
       below the clean cell, while the channel bench still meets conv_gain with 28.2 dB at
       ff_hot. lna_nf also misses there (4.56 dB). ``signoff run`` applies the fault and
       requires lna_gain to fail.
   * - P3
     - The sign-off table says "on the schematic" while any cell of a bench is undrawn, so it
       does not tell which rows ran on the drawn core, and a dropped layout key would pass.
     - moderate
     - The channel and cal post-scripts read the run's cells.spice and print extracted_cells.
     - Rows channel_extracted and cal_extracted, exactly 2. ``measure.extracted_cells`` has its
       own tests (two extracted, none, missing and garbled lists).
   * - P4
     - The first-strobe tail at ss_cold, as R5.
     - moderate
     - As R5.
     - As R5.
   * - P5
     - The DAC step row cannot judge the common centroid: extraction is capacitance only and the
       kit's mismatch does not depend on position, so a solid MSB block would pass.
     - moderate
     - ``layout/centroid.py`` extracts the drawn GDS with KLayout, gives each L = 8 um unit to
       the segment whose switch gate carries its bit, and holds every segment of two or more
       units within 0.01 um of the array centre and the one-unit LSB within one place of it.
     - Run on the drawn array in CI. ``tests/test_centroid.py``: the drawn placement (LSB half a
       row below the centre), a swapped pair of an MSB and a bit-4 unit and an LSB moved to a
       corner (both must fail), and missing and garbled files (must fail).
   * - R7
     - In a held .noise run at 910 MHz, 81 to 86 % of the noise current at SW came from the LNA's
       gate-bias loop. It reached the Gm gate through the stand-in sink XM4, whose gate sat on VG
       (4.3 nV/rtHz at 910 MHz). calnoise gave 4.80 (tt), 7.11 (ss_cold) and 3.30 mV (ff_hot) at
       3 sigma.
     - serious
     - XM4's gate has its own node, 10 kohm and 1 pF from VG, and the first synchroniser flop's
       output drives lna_en, so the LNA turns off at E0 and the filtered node has two periods to
       settle before the first strobe. The bleed gate is filtered too (21 kohm and 0.52 pF), since
       the Isw loop's amplifier would otherwise put its own noise at SW.
     - calnoise in the release 4 run: 1.54 (tt), 1.32 (ss_cold) and 1.69 mV (ff_hot) at 3 sigma,
       a listed miss against 1.5 mV (noise-budget, restated in Q4). Row first_strobe_settle,
       0.001 to 0.012 mV. ``tests/sar_timing_test.sv`` checks that lna_en falls at E0 and the
       start code is applied at E1; the datasheet's calibration table gives the edges.
   * - R8
     - The first flop can resolve late in its period, so the LNA may turn off as late as E1, with
       one period less for the filtered node. DONE must fall no later than the LNA turns off.
     - serious
     - Only the state's low bit samples lna_en, so a late lna_en still starts the search at E1. A
       new calibration needs CAL_EN seen low first, and that low clears DONE, so DONE is low
       before the next rise can turn the LNA off.
     - Row first_strobe_settle_late (the settle bench with logic whose first flop resolves a period
       late, ``tb/settle_late.sv``): 0.014 to 0.249 mV against 0.3 mV in the release 4 run.
       sar_bench checks DONE and lna_en against its own reference throughout.
   * - Q4
     - With 3.85 mV in place of the 1.5 mV noise term the residual budget summed to 11.05 mV
       (11.16 mV with the 1.11 mV re-enable shift) at release 3's gains.
     - moderate
     - Budget restated at release 4's gains and DAC step, 3 sigma terms and worst corner each:
       half a step 2.67 mV (step 4.23 to 5.35 mV at BBOUT, ff_hot largest), comparator offset
       3.0 mV (measured 3 sigma 2.05 to 2.45 mV), noise 1.69 mV (measured, ff_hot), LO ripple
       0.5 mV (measured 0.008 mV), settling 0.3 mV (measured 0.249 mV with the late flop),
       re-enable shift 1.0 mV (measured 0.285 mV). The sum is 9.16 mV against 10 mV, and 7.35 mV
       with every measured figure in place of its term.
     - The model's record of 10000 noisy calibrations a corner (R11): largest residual 5.50
       (tt), 4.81 (ss_cold) and 5.87 mV (ff_hot), none above 10 mV. The noise term stays listed
       as noise-budget, since 1.69 mV is over the 1.5 mV term that the plan set.
   * - R9
     - calnoise integrated from 1 kHz. Below about 1 MHz the noise is a fixed offset over one
       calibration that the search trims out, yet the model drew it afresh at every decision
       (35 % of the power at ss_cold). The StrongARM latch's own noise was missing.
     - moderate
     - The noise is integrated from 1 MHz: one calibration's six decisions span 200 ns, and noise
       below 1 MHz moves little over that. The latch's noise is estimated from its integration
       phase (each input device's thermal current against the integrated gm, plus the drain
       nodes' reset noise) and added. The held run's switch noise is the white current at SW near
       910 MHz, folded by the switches with the square wave's weights, which sum to 1 over every
       odd harmonic and both sidebands, so the density at 910 MHz stands for all of them.
     - calnoise prints each part: in the release 4 run the balanced path is 0.45 to 0.55 mV rms,
       the folded switch current 0.26 to 0.31 mV and the latch 0.049 to 0.079 mV. The model
       takes ``cal_noise_mv`` from this bench.
   * - R10
     - The model's comparator offset sigma (0.7 mV) and LNA-shift sigma (0.5 mV) were typed into
       ``model/records.py``.
     - moderate
     - ``make model-records`` reads both from a sign-off run's mismatch samples: the comparator
       bench's staircase and the cal bench's LNA shift.
     - From the release 4 run: comparator offset sigma 0.77, 0.68 and 0.82 mV, LNA shift sigma
       0.160, 0.083 and 0.160 mV (tt, ss_cold, ff_hot). tt and ff_hot kept four shift samples
       each, so they take the 13 samples of all three corners together. ``tests/test_model.py``
       holds the reader to known samples, checks the pooling and fails on a missing or garbled
       log.
   * - R11
     - The record of 10000 noisy calibrations at release 3 left 11 residuals above 10 mV at
       ss_cold (largest 12.54 mV).
     - serious
     - R7, R9 and R10 in the model, and the gains of R12.
     - ``make model-records`` on the release 4 run's parameters and mismatch samples: largest
       residual 5.50, 4.81 and 5.87 mV and 99.9 % points 4.87, 4.18 and 5.43 mV (tt, ss_cold,
       ff_hot). The noise moves the final code by a step in 8.6 to 9.1 % of the
       calibrations. On transistors, ``make noisy-cal`` runs the cal bench at
       ss_cold with a seeded noise current at a mixer output, sized from calnoise, beside the
       model's calibration with the same seeds; see the model records.
   * - R12
     - The conversion gain spanned 34.1 to 43.4 dB. The BB pair's gm at a fixed 283 uA gave
       4.2 dB of it, the mixer's triode loads and Gm 3.1 dB and the LNA 2.3 dB. The BB amp's
       gain was gm R (13.3 at tt), with 26 % of the signal current lost at the fold, so its
       comment "gain 10" was wrong.
     - serious
     - The BB amp is a degenerated pair held at constant current by a local loop, with a gain of
       20/18 x RL/Rs/n, both poly (20/9 over twice the Rs until the noise fix of R15). The
       mixer's Gm comes from a constant-gm reference against the load's poly, and its loads are
       poly strips. The LNA's gain is unchanged.
     - Row conv_gain: 30.78 to 32.84 dB in the release 4 run. Row gain_mismatch: 30.22 to
       33.83 dB over 30 samples. ``make crossings``: 29.83 to 33.47 dB. The spread over the
       corners and crossings is 3.64 dB (Crossings). The BB amp bench prints 14.19 to 14.68 dB.
   * - Q2
     - The switches carry only Isw plus the RF current, so they cut off when the RF current's
       amplitude passes Isw: 16.7 mV on the Gm gate, -38.3 dBm at the pin, at release 3's
       0.15 mA. -12 dBm needs about 4.9 times that Isw and -18 dBm 2.5 times. The BB amp's
       cascodes at ss_cold held its share near -16 to -17 dBm.
     - serious
     - Isw is 0.45 mA (three times release 3's), set by the Isw loop, with a drain filter for the
       larger ripple. The BB amp's output common mode is VDD/2 and its output devices carry
       236 uA, so +-0.35 V a side still leaves them current.
     - The mixer bench prints Isw and the gate swing at which the switches cut off: 440.6 to
       460.7 uA and 52.8 to 62.7 mV, -28.2 to -26.8 dBm at the pin, in the release 4 run. The
       model's cascade puts the mixer's share at -15.4 to -14.6 dBm and the BB amp's at -17.4 to
       -13.1 dBm at the pin.
   * - R13
     - The stretch row's input IP3 was -23.4 to -30.7 dBm, against -12 dBm at every corner and
       -18 dBm at the worst corner at least. The model's iip3 was the cascade of single-tone fits.
     - moderate
     - The model's cubic terms come from two tones 1 MHz apart at each stage, so the bias loops
       see the beat as the channel does. Three attempts at a larger intercept are recorded in
       Design failures, section Input IP3.
     - Row iip3 (the model): -18.60 (tt), -19.53 (ss_cold) and -16.98 dBm (ff_hot), missed.
       ``make two-tone`` (the whole channel on transistors at tt, four levels): IIP3 -16.7 dBm
       where IM3 follows the cubic, 1.9 dB above the model, whose cascade adds each stage's
       product in phase. On transistors the least of -18 dBm is met at the three corners
       (Design failures, section Input IP3); on the model it is missed at ss_cold by 1.5 dB.
   * - R14
     - Dropping the 2 in ip3_emf (6 dB of IIP3) or doubling the noise sigma passed every model
       test.
     - moderate
     - Known-answer tests of the model in Icarus.
     - ``tests/test_model.py``, ModelKnownAnswerTest: a two-tone run must return the intercept
       that the model was given within 0.3 dB, the noise floor in 8 to 20 MHz must match the given
       density within 1 dB, and the decision probability at 1 mV over the threshold must match a
       1 mV sigma within 0.03.
   * - R15
     - Moving gain from the LNA to later stages raises the channel's input noise, and no figure
       showed it.
     - moderate
     - The model bench prints the channel's DSB noise figure from its input-referred density
       against the source. The first figure, 11.76 dB at ff_hot, missed 10 dB, so the BB amp's
       input pair became a 250 um low-VT pair over half the degeneration, and R2 fell to 333 ohm
       (Design failures, section BB amp and comparator).
     - ``channel_nf_db`` in the release 4 run: 8.15 (tt), 7.02 (ss_cold) and 9.94 dB (ff_hot)
       against 10 dB, a bound in ``tests/review_figures.py``. The specification's lna_nf row is
       met (3.18 dB at worst).
   * - R16
     - The DAC's unit current was fixed while the gain moved, so the step at BBOUT spanned 3.75
       to 6.69 mV.
     - moderate
     - The DAC's reference tracks the step it must make (``dac_ref``), so its unit current
       follows the gain from the mixer outputs to BBOUT.
     - The model bench's step at BBOUT: 4.23 to 5.35 mV in the release 4 run. Row trim_range:
       26 codes or more to spare over 30 samples. Row dac_reference_pm: 57.3 deg at least.
   * - R17
     - The rows of our own lna_gain and core_gain followed the release 3 design.
     - minor
     - core_gain moved to 2.4 dB, 1 dB under the schematic core's worst corner at release 4, with
       its reason in the mixer core's configuration. lna_gain keeps its window, since the LNA's
       gain is unchanged, and its reason is restated at release 4's mixer and BB amp gains.
     - Rows core_gain (3.40 dB at worst over the corners and crossings) and lna_gain (11.06 to
       13.86 dB).
   * - Q3
     - Isw was a 6:5 difference of the Gm and bleed currents, so any error between a Gm unit and
       its replica or diode was multiplied by six (sigma about 18 % a mixer). The bleed units
       carried 159 uA against the replica's 150 uA because their drains sat 0.34 V apart.
     - serious
     - A loop sets Isw: it compares the load drop with a 12 RL poly replica carrying a copy of
       IBIAS and drives the bleed gate, so a 1 mV offset on about 90 mV of drop is about 1 %. A
       start-up circuit pulls the Gm reference gently until it nears its working level.
     - Row isw_loop_pm: 59.78 deg at least (59.3 over the crossings). Isw over the cal bench's 30
       samples: 375 to 444 uA, sigma 3.9 to 4.9 % of the mean at each corner. Rows startup_time
       and startup_residual (R26) show the loop starting.
   * - R18
     - With the kit's stress parameters at the drawn diffusion lengths a tt operating point gave
       543 uA instead of 122 uA of Isw, and no extracted netlist carries SA and SB.
     - serious
     - The Gm units, the reference diode and the K units are one row of equal units with the
       same diffusion lengths, with dummies. ``tb/stress.sp`` gives every Gm-row device its drawn
       SA and SB.
     - Row isw_stress: 440.5 to 460.6 uA, within 10 % of the schematic's 448.5 uA, in the release
       4 run.
   * - R19
     - The diode and replica were undrawn single fingers, and the centroid check covered the DAC
       array alone.
     - moderate
     - They are drawn in the Gm row with their switch pairs and dummies. ``layout/centroid.py``
       also checks the mixer core's quads, its Gm row and its load replica.
     - CI runs it on both drawn cells. ``tests/test_centroid.py``: the drawn cell, a quad drawn
       without its cross-coupling (which passes LVS and extraction and must fail here), and a
       missing or garbled file.
   * - R20
     - enable_latch had no reset, so with CLK high when RST_N fell, cmp_clk stayed unknown until
       CLK fell. The reset test with the clock starting high gave 19 unknowns.
     - serious
     - The clock gate's enable is held by a falling-edge flop with the reset, in place of the
       latch (the flow maps a latch with a reset into a plain latch that fails its clock-gating
       check).
     - Row sar_reset: 0 unknowns in 6000 samples, with the clock low in one copy of the logic and
       high in the other (``tb/sar/sar_reset_test.sv``). sar_bench resets inside searches at
       both clock levels.
   * - R21
     - RST_N released with CAL_EN held high started a calibration four edges later.
     - moderate
     - A calibration starts only on a rise: the low detector is reset high, so a level held
       through reset is never taken for a rise.
     - sar_bench, ``release_with_cal_en_high`` at two phases.
   * - R22
     - Dropping CAL_EN for two edges and raising it so that the second flop saw it at E8 gave
       zero-width pulses of DONE and lna_en at 500 ns.
     - serious
     - DONE and lna_en come from flops.
     - sar_bench, ``drop_and_rise`` over the first low edge and the number of low edges, with
       the outputs checked for pulses shorter than a period.
   * - R23
     - A clock that stops in a search leaves the LNA off and DONE low, and nothing said so.
     - moderate
     - The datasheet states it. RST_N recovers the outputs without a clock.
     - sar_bench, ``stop_in_search`` at each edge of a search with the clock stopped high and
       low. sar_bench and sar_verilator: 0 failures in 93094 checks in Icarus and 93088 in
       Verilator (``signoff sim signoff/nitpick_zero.toml sar``, with the model's release 4
       typical values). The bench checks against its own reference, not against the logic.
   * - R24
     - ``set_input_delay 10.0`` on cmp set the minimum too, so the comparator's response of about
       1 ns was never hold-timed, and the path from cmp to the code (2.13 ns at slow) was
       unconstrained.
     - moderate
     - Separate maximum (10 ns) and minimum (0.5 ns) input delays, and a 13 ns bound from cmp to
       the code. The slacks come from the flow's own report where it has them.
     - Rows flow_setup (1.395 ns), flow_hold (0.1115 ns) and flow_route (0) in the release 4 run.
       The flow's timing script prints the cmp-to-code slack at both corners (1.395 and 2.479
       ns). ``tests/test_logic_reports.py`` reads the report and fails on a missing or garbled
       one.
   * - R25
     - In a checkout whose path holds capital letters the model bench failed. characterise.py
       passed an absolute path to d_cosim, ngspice lowercased it, and the co-simulation started
       with no ports.
     - serious
     - The logic is copied into the run folder and named by a relative path.
     - ``tests/test_model.py``: the logic's co-simulation runs from a folder with capital letters
       and must give the reset code, and other root paths fail.
   * - R26
     - After power-up the LNA current took 14.7 us to reach 99 %, because the 100 pF DC block
       charged through XRB (2.1 us), and no bench showed any self-biased block starting.
     - moderate
     - XRB is 5.3 kohm (0.53 us with the DC block). ``tb/powerup.sp`` ramps the supply and shows
       the bias cell, the LNA's bias loop, the Gm reference, the Isw loop, the DAC reference and
       the CMFB starting, and requests a calibration right after power-up.
     - Rows startup_time (every block within 1 % by 3.96 to 4.54 us, at most 4.6 us) and
       startup_residual (1.11 to 1.43 mV) in the release 4 run. The datasheet gives the time from
       power-up to a valid calibration.
   * - R27
     - ``tb/lna.sp``, which carries s11 and lna_nf, and ``tb/calnoise.sp`` had no wire loads,
       while rx_i puts 30 fF on LNA_OUT and 25 fF on each LO net.
     - minor
     - Both benches carry the same wire loads.
     - Rows s11 and lna_nf, and calnoise, in the release 4 run.
   * - R28
     - The datasheet's 1 dB compression was the sweep's 2.5 dB step. The README said that OUTP and
       OUTN had the same coupling to the LO nets, that the DAC had seven dummies, and gave RC
       figures from a scratch copy. layout/draw.py held two unused constants.
     - minor
     - The compression point is given from the cubic (IIP3 less 9.6 dB) and named so. The
       coupling figures, the 45 dummies and the RC figures' standing are stated. The constants
       are gone.
     - The datasheet and README of release 4, which name the release 4 run.
   * - R29
     - The first release 4 run failed the bound on the DAC's bias current (35.9 to 49.7 uA). The
       channel bench read the tracking reference's own sink instead of the DAC's bias input.
     - minor
     - The bench reads the bias input (``xdac.xtrack.xbias_diode``) and prints the reference's
       current as its own figure.
     - ``tests/review_figures.py``: 19.9 to 20.2 uA in the release 4 run.
   * - R30
     - A CAL_EN low at two CLK edges, as documented, can give over 360 ns, and a low at one edge
       over 400 ns.
     - minor
     - The documents ask for three edges, counted after RST_N rises.
     - Read against the low detector.
   * - Q1
     - The I/Q power budget counted the mixer at 0.9 mA, but it draws 1.24 mA, so an I/Q top with a
       limiter in each channel would draw at least 18.5 mW before the divider.
     - serious
     - The divider drives both mixers' switch gates directly, so the I/Q top has no limiter, and
       the divider is held at 2.0 mA. The I/Q top is not yet the product (its parts stand on the
       pending list). An operating point of that top at tt, outside CI, drew 10.37 mA (18.7 mW):
       LNA 3.44, divider 1.85, each channel path 2.43, bias 0.20 mA, so the LNA at 2.4 mA and one
       Gm bias reference for both mixers are needed to reach the 17 mW budget.
     - Row divider_current (at most 2.0 mA) on the divider bench. The power row on the whole I/Q
       top waits for it (iq-power on the pending list).
   * - Q5
     - A cal sample of the I/Q top at the 2xLO with twice the devices could take 270 to 470 s,
       which would put CI at 24 to 37 minutes.
     - serious
     - One sample of each long bench was timed on the I/Q top outside CI. The step is not the
       limit: the solver takes about 20 ps steps whatever the cap (42500 points for the cal
       bench's 850 ns), and one cal sample takes 6.0 to 6.7 min, a channel run 9.5 min at tt, and
       the power-up run more than 30 min. The sign-off of that top would take about 45 minutes
       on 8 cores, so the I/Q top stays off CI until its run time is cut (rx-iq-top on the
       pending list). The divider's own benches run in CI.
     - CI wall time printed by ``.ci/run``.
