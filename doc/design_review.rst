Design review
=============

The plan was reviewed before any design work, and a second review of the plan and the
specification followed. Each case below was worked by hand from the plan. The table gives the
failing case, its severity, the fix that the design carries, and the test or run that covers it.
Figures name the run that made them. "Sign-off run" means ``signoff run signoff/nitpick_zero.toml``
at tt, ss_cold and ff_hot. Cases R3 to R6 and P1 to P5 come from a review of the first cut, which
read its netlists and waveforms and worked each case with a simulation or an ngspice probe.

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
       folds an NMOS pair into PMOS cascodes.
     - The mixer bench prints RL, the output common mode and the 5 MHz gain at each corner. The
       BB amp bench prints the least VDS - VDSAT of every BB amp device at +-15 mV across the
       mixer outputs, which is +-150 mV at the BB output, the DAC's full range. The review's
       literal case, +-150 mV across the mixer outputs, drives any stage with a gain of 10 into
       limiting (the outputs stop near +-330 mV), so the input pair leaves saturation by about
       120 mV. That case is printed as ``sat_margin_150_mv`` and is a listed miss.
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
       ff_hot, 0.5 mV peak.
     - The mixer bench prints the switched current at each corner. The cal bench prints the
       910 MHz peak at the comparator input with the code frozen, in the pause between the
       last strobe and done (``lo_ripple_mv``), at every corner and sample: 0.09 to 0.30 mV in
       the sign-off run of commit 7a234d2.
   * - F8
     - The residual budget had no term for noise at the comparator's decisions.
     - serious
     - A 3-sigma noise term of 1.5 mV, as a .noise estimate.
     - The calnoise bench (.noise estimate, LO stopped): the balanced path plus the switched
       current's white noise folded from the LO frequency. In the sign-off run of commit
       7a234d2 it gives 3 sigma of 3.3 to 7.1 mV at the comparator input over the corners
       (ss_cold worst), against the 1.5 mV term, a listed miss in ``tests/review_figures.py``
       and on the pending list. It was 2.4 to 3.9 mV before the LNA bias was rebuilt (R4); the
       cause and the attempts to bring it back are in the design failure notes. The model's
       calibration record (``make model-records``, 10 mismatch draws of 1000 calibrations a
       corner, noise from the .noise estimates) puts the term at the residual at 5.4 to 10.6 mV
       (3 sigma): the noise moves the final code by one step in 23 to 27 % of the calibrations,
       and 11 of the 10000 at ss_cold end above 10 mV (largest 12.5 mV). See the model records.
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
       -145 dBm.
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
