Design review
=============

The plan was reviewed before any design work, and a second review of the plan and the
specification followed. Each case below was worked by hand from the plan. The table gives the
failing case, its severity, the fix that the design carries, and the test or run that covers it.
Figures name the run that made them. "Sign-off run" means ``signoff run signoff/nitpick_zero.toml``
on the schematic at tt, ss_cold and ff_hot.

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
       910 MHz peak at the comparator input with the code frozen (``lo_ripple_mv``) at every
       corner and sample.
   * - F8
     - The residual budget had no term for noise at the comparator's decisions.
     - serious
     - A 3-sigma noise term of 1.5 mV, as a .noise estimate.
     - The calnoise bench (.noise estimate, LO stopped): the balanced path plus the switched
       current's white noise folded from the LO frequency. It gives 3 sigma of 2.4 to 3.9 mV at
       the comparator input over the corners, against the 1.5 mV term, a listed miss in
       ``tests/review_figures.py`` and on the pending list.
   * - F9
     - With the LNA on, LO at the RF pin of -60 dBm makes up to 20 mV of DC that the search, run
       with the LNA off, never sees.
     - moderate
     - An internal target of -86 dBm of LO at the RF pin.
     - The cal bench prints the output DC at the final code with the LNA off (the half step still
       applied, since it leaves at the same edge as the LNA returns) and on, the shift with the
       measured half step taken out, and the LO at the RF pin. In the sign-off run the shift was
       -0.03 to 0.28 mV in the 15 samples whose final code lay two or more codes from the start
       code (the others cannot give the step), and the LO at the pin stayed below -144 dBm.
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
     - Once the mixer core and DAC array are drawn, each gets a configuration of kind analog, and
       the channel and cal benches use the netlists extracted in the same run and fail if they
       are missing.
     - Not built yet (listed as pending). Every channel and cal figure today is on the schematic
       and says so.
