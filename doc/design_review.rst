Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it and reported only faults they could show.
Every finding below was accepted and the plan was changed; no limit of the specification was eased.
A second review of the plan added the cases R2-1 to R2-3.

The last column says what covers each finding and what that run gave. "Schematic" means the hand-written
cells with estimated wire loads; nothing here comes from an extracted layout yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - At ss_n40C_1v71 a pfet_01v8 pair needs 1.10 V of source-gate voltage, so with the pad at VDDQ and
       an attenuation of 0.4 the preamp tail falls into triode, and a PMOS StrongARM at 0.6 V common mode
       is below threshold.
     - blocking
     - pfet_01v8_lvt input pairs in the preamp, slicers and strobe amplifier; attenuation near 0.3 and
       preamp gain near 1.7; preamp output common mode 0.40 to 0.50 V; slicer timing held at both slow corners.
     - Bench sumnode_dr1 at ss_125C_1v71 and ss_n40C_1v71 (schematic): gain 1.47 and 1.79, 7.7 % and 12.7 %
       from typical; smallest preamp saturation margin 64 mV (ss_125C_1v71); smallest tail source-drain
       0.70 and 0.49 V. Passed. Bench slicer_timing at both slow corners: clock to decision 557 and 529 ps
       against 300 ps. Failed, pending (three attempts are recorded in "Slicer decision time at the slow corners").
   * - DR-2
     - During offset calibration the pad-side attenuator output is shorted to the attenuated VREF; with the
       termination on, about 40 uA through the short trims 11 mV of error into every slicer.
     - blocking
     - The termination is off during calibration and the attenuator's shunt leg opens at its ground end, so
       no DC current flows in the short. VREF stays at its mission code.
     - Built: the attenuator's shunt switch and the termination's enable. The offset bench with the pad,
       termination, attenuator and ladder attached is not built yet (listed as pending).
   * - DR-3
     - With shorted inputs the speculative loop locks, so one data slicer is never selected during its trim
       search; h1 at mid-code also exceeds the trim range.
     - blocking
     - dfe_select forces the selection of each branch in turn; h1, dLev and the tail amplitude are held at
       zero during offset calibration.
     - Built: cal_force0 to cal_force3 in dfe_select, checked in bench dfe_select_timing (0 errors with the forced branches at all four corners). The
       cocotb case with a planted offset needs the logic and is pending.
   * - DR-4
     - A passive pole network on the summing node drops h0 and adds a self-tail that the DAC must cancel.
     - serious
     - The DAC drives a pole network of its own, and a degenerated pair injects its voltage as a current into
       the preamp loads.
     - Bench sumnode_dr4 at tt_025C_1v80 (schematic): h3 to h40 below 0.6 % of h0, and the pole code moves the
       ratio by only 0.06 %, so the pole network is isolated; but h2 is 2.38 % of h0, the preamp's own
       peaking undershoot. Failed narrowly, pending. The slow corners were not run.
   * - DR-5
     - The tail DAC switches about 700 ps after the edge, so at the n+2 sample the pole output is partly
       settled and h3/h2 is not p; the channel's best fit lies below the planned pole range.
     - serious
     - The DAC-and-pole response sampled at the real clock edges feeds the model and the pole regressor;
       tau from 1.0 to 8.1 ns; the amplitude is the realised h2, with a table per pole code.
     - Bench sumnode_dr5 at ss_125C_1v71 (schematic): the DAC switches 741 ps after the edge, h3 exceeds h2,
       and the largest realised h2 is 27.1 mV against 40 mV. Failed, pending. Headroom at full code and
       longest tau is 0.45 V. The model bench adapts from mid-codes at tt to amplitude 15 and pole 0, on the
       pole's lower rail, which the finding asks to avoid. Open.
   * - DR-6
     - With one error sample per 8 UI and plain majority votes the tail codes dither by 3 to 5 codes and
       the phase ends only by time-out.
     - blocking
     - Error slicer demultiplexed 1:4; dLev and h1 acquired first; dead-zone votes with blocks that double on
       reversal; pole frozen after two reversals; normal exit when no code moves.
     - The model bench at every corner adapts from mid-codes over four PRBS15 seeds of 262,144 UI each and
       prints the worst settling time (row tail_adaptation): 44,392 UI at tt_025C_1v80, 44,136 at ss_125C_1v71,
       42,056 at ff_n40C_1v89 and 68,648 at ss_n40C_1v71, which misses 65,536 (pending). The eight-seed run
       and the cocotb case are pending.
   * - DR-7
     - Three coarse strobe bits leave holes of 50 to 95 ps between fine ranges at the slow corners.
     - serious
     - Four coarse bits (taps of at least 52 ps at ff), five fine bits per phase, fine step at most 10 ps
       and fine range at least 1.2 taps at every corner.
     - Bench strobe_rx_dr7 at ff_n40C_1v89, ss_125C_1v71 and ss_n40C_1v71 (schematic): fine step at most 3.3,
       8.1 and 8.2 ps, fine range 1.26, 1.82 and 1.72 of the largest tap, no gap above one fine step, and
       the coarse range covers 1 UI plus the duty-cycle error. The coarse delay is not monotonic (steps of
       -16, -22 and -12 ps at codes 3 to 4 and 11 to 12, from the NAND4 tap mux). Failed, pending.
   * - DR-8
     - A StrongARM samples 150 to 200 ps after its clock edge at ss_n40C_1v71, so a model that centres the
       clock edge samples the transistor lane late.
     - serious
     - A slicer timing bench at every corner gives the clock-to-sampling delay that the eye scan uses.
     - The lane bench prints eye_centre_distance_ui, the distance between the transistor eye centre at the
       slicer input and the model's sampling instant. At tt_025C_1v80 it is 0.14 UI, at ss_125C_1v71 0.12 UI
       and at ss_n40C_1v71 0.09 UI (whole run, schematic), against 0.05 UI. Failed, pending: the transistor eye centre lies
       later than the model's instant.
   * - DR-9
     - The driver swings 0.51 VDDQ, not 1.0 V, and with the pull-down off the far end is open, so a linear
       1.0 V model reads the eye about 1.24 times too high.
     - serious
     - Budgets use 0.51 VDDQ, and the model builds the pad waveform from the switched driver's own edges
       through the channel.
     - The lane bench compares the model's pad eye, built from the switched driver's edges, with the
       transistor pad eye of the same bits. At tt_025C_1v80 the model reads 469 mV against 493 mV
       (4.9 %), at ss_n40C_1v71 436 against 467 mV (6.6 %), against 3 %. Failed, pending.
   * - DR-10
     - At ss_125C_1v71 a decision retimed by the other phase's clock has no setup room once the two fine
       trims differ.
     - serious
     - Each phase's decision is retimed on the falling edge of its own trimmed clock.
     - Bench dfe_select_dr10 at ss_125C_1v71 (schematic) with the largest fine-code difference: setup slack
       -233 ps and 23 decision errors, because the slicer decides 568 ps after its edge. Failed, pending with
       DR-1. Bench dfe_select_timing with slicer outputs at +300 ps: setup slack 116 ps and no errors.
   * - DR-11
     - Smooth half-ounce copper already gives about 6.1 dB at 800 MHz, so a roughness factor to reach 6.0 dB
       would fall below 1.
     - note
     - One physical parameter is fitted for 6.0 +/- 0.1 dB and stated in the datasheet.
     - Channel tests (pytest): smooth half-ounce copper gives 5.99 dB, so the roughness factor is 1.0015;
       the loss at 800 MHz is 6.00 dB, and the SPICE pulse matches the FFT of S21 (peak within 0.44 %).
   * - R2-1
     - An even decision reaches its demultiplexer about 700 ps after the edge while the error slicer changes
       after 300 ps; with divider delay at a slow corner the error word can hold e(n) next to d(n-2), and
       the adaptation then trains on false patterns.
     - serious
     - The error slicer's output is retimed on clk0's falling edge by the same flop as d_even, so both
       reach identical demultiplexers with the same timing. The lane bench compares the demultiplexed
       error samples with the signs expected for their own bits.
     - Built. The lane bench prints error_pairing_mismatches with the error samples paired as built and
       paired one sample early and late. At tt_025C_1v80, 14 error samples differ from the
       sign expected for their own bits, against 32 and 36 when paired one sample early or late (whole run,
       schematic), so the pairing is right; the remaining differences are samples near the error threshold,
       whose slicer samples at its own instant.
   * - R2-2
     - The dividers start in either phase and the gearbox adds its own ambiguity, but no phase of the
       sequencer finds the word alignment, and PRBS7 passes at any shift.
     - serious
     - An alignment phase reads a known marker word and sets a bit slip over all 16 positions; the logic
       bench tests every starting position.
     - Not built yet: the rule is in the logic's description (Logic of a byte, "Rules from the reviews") and the case is pending.
   * - R2-3
     - Offset calibration needs the strobe running, and a normal read pulls DQ to 0 V with the termination
       off, which drives about 0.11 mA through the shorting switch (about 60 mV at the slicer, beyond the
       trim range).
     - serious
     - The sequencer waits for a register handshake that confirms a continuous all-ones read before offset
       calibration; the strobe keeps its termination and attenuators on.
     - Partly built: the strobe legs' termination and attenuators stay on in the lane. The handshake is
       in the logic's description and pending.
