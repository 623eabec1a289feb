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
     - DR1_RESULT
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
     - Built: cal_force0 to cal_force3 in dfe_select, checked in bench dfe_select_timing (DR3_RESULT). The
       cocotb case with a planted offset needs the logic and is pending.
   * - DR-4
     - A passive pole network on the summing node drops h0 and adds a self-tail that the DAC must cancel.
     - serious
     - The DAC drives a pole network of its own, and a degenerated pair injects its voltage as a current into
       the preamp loads.
     - DR4_RESULT
   * - DR-5
     - The tail DAC switches about 700 ps after the edge, so at the n+2 sample the pole output is partly
       settled and h3/h2 is not p; the channel's best fit lies below the planned pole range.
     - serious
     - The DAC-and-pole response sampled at the real clock edges feeds the model and the pole regressor;
       tau from 1.0 to 8.1 ns; the amplitude is the realised h2, with a table per pole code.
     - DR5_RESULT
   * - DR-6
     - With one error sample per 8 UI and plain majority votes the tail codes dither by 3 to 5 codes and
       the phase ends only by time-out.
     - blocking
     - Error slicer demultiplexed 1:4; dLev and h1 acquired first; dead-zone votes with blocks that double on
       reversal; pole frozen after two reversals; normal exit when no code moves.
     - DR6_RESULT
   * - DR-7
     - Three coarse strobe bits leave holes of 50 to 95 ps between fine ranges at the slow corners.
     - serious
     - Four coarse bits (taps of at least 52 ps at ff), five fine bits per phase, fine step at most 10 ps
       and fine range at least 1.2 taps at every corner.
     - DR7_RESULT
   * - DR-8
     - A StrongARM samples 150 to 200 ps after its clock edge at ss_n40C_1v71, so a model that centres the
       clock edge samples the transistor lane late.
     - serious
     - A slicer timing bench at every corner gives the clock-to-sampling delay that the eye scan uses.
     - DR8_RESULT
   * - DR-9
     - The driver swings 0.51 VDDQ, not 1.0 V, and with the pull-down off the far end is open, so a linear
       1.0 V model reads the eye about 1.24 times too high.
     - serious
     - Budgets use 0.51 VDDQ, and the model builds the pad waveform from the switched driver's own edges
       through the channel.
     - DR9_RESULT
   * - DR-10
     - At ss_125C_1v71 a decision retimed by the other phase's clock has no setup room once the two fine
       trims differ.
     - serious
     - Each phase's decision is retimed on the falling edge of its own trimmed clock.
     - DR10_RESULT
   * - DR-11
     - Smooth half-ounce copper already gives about 6.1 dB at 800 MHz, so a roughness factor to reach 6.0 dB
       would fall below 1.
     - note
     - One physical parameter is fitted for 6.0 +/- 0.1 dB and stated in the datasheet.
     - DR11_RESULT
   * - R2-1
     - An even decision reaches its demultiplexer about 700 ps after the edge while the error slicer changes
       after 300 ps; with divider delay at a slow corner the error word can hold e(n) next to d(n-2), and
       the adaptation then trains on false patterns.
     - serious
     - The error slicer's output is retimed on clk0's falling edge by the same flop as d_even, so both
       reach identical demultiplexers with the same timing. The lane bench compares the demultiplexed
       error samples with the signs expected for their own bits.
     - R21_RESULT
   * - R2-2
     - The dividers start in either phase and the gearbox adds its own ambiguity, but no phase of the
       sequencer finds the word alignment, and PRBS7 passes at any shift.
     - serious
     - An alignment phase reads a known marker word and sets a bit slip over all 16 positions; the logic
       bench tests every starting position.
     - Not built yet: the rule is in the logic's description (doc/logic_plan.md) and the case is pending.
   * - R2-3
     - Offset calibration needs the strobe running, and a normal read pulls DQ to 0 V with the termination
       off, which drives about 0.11 mA through the shorting switch (about 60 mV at the slicer, beyond the
       trim range).
     - serious
     - The sequencer waits for a register handshake that confirms a continuous all-ones read before offset
       calibration; the strobe keeps its termination and attenuators on.
     - Partly built: the strobe legs' termination and attenuators stay on in the lane. The handshake is
       in the logic's description and pending.
