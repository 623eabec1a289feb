Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it and reported only faults they could show.
Every finding below was accepted and the plan was changed; no limit of the specification was eased.
A second review of the plan added the cases R2-1 to R2-3, a review of the first lane added R3-1 to R3-10, and a
review of the logic, the corners and the drawn summing node added R4-1 and the rows after it. S-1 came from
the adaptation's threshold settling.

The last column says what covers each finding and what that run gave. "Schematic" means the hand-written
cells with estimated wire loads; a figure from the summing node's extracted layout says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - At ss_n40C_1v71 a pfet_01v8 pair needs 1.10 V of source-gate voltage, so with the pad at VDDQ and an
       attenuation of 0.4 the preamp tail falls into triode, and a PMOS StrongARM at 0.6 V common mode is below
       threshold.
     - blocking
     - pfet_01v8_lvt input pairs in the preamp, slicers and strobe amplifier; attenuation near 0.3 and preamp
       gain near 1.7; preamp output common mode 0.40 to 0.50 V; slicer timing held at both slow corners.
     - Bench sumnode_dr1 at ss_125C_1v71 and ss_n40C_1v71 (schematic, with the summing node as it stands): gain
       7.6 % below and 12.3 % above typical, smallest saturation margin 63 mV (preamp, ss_125C_1v71), smallest
       tail source-drain 0.49 V. Passed. Bench slicer_timing at both slow corners: clock to decision 292 and
       276 ps at 5 mV against 300 ps, with the reservoir-tail slicer (attempt 5 in "Slicer decision time at the
       slow corners"). Passed. At the crossed corners (signoff/crossed.toml) the preamp device with the lowest
       gate leaves saturation with the fast PMOS hot, -0.123 V at fs_125C_1v71 and -0.102 V at
       ff_125C_1v71_rchigh, and the gain falls 32.7 and 26.0 % below typical. Failed, pending as crossed rows.
   * - DR-2
     - During offset calibration the pad-side attenuator output is shorted to the attenuated VREF; with the
       termination on, about 40 uA through the short trims 11 mV of error into every slicer.
     - blocking
     - The termination is off during calibration and the attenuator's shunt leg opens at its ground end, so no
       DC current flows in the short. VREF stays at its mission code.
     - Bench offset (schematic, tt_025C_1v80, 20 mismatch samples): pad, termination off, attenuator with its
       shunt open and the VREF ladder at code 26 on the DC path; the logic's search trims every slicer of every
       sample to 1.0 to 4.0 mV against the row's 12 mV (row slicer_offset met). The untrimmed offset is 8.3 to
       37.3 mV. The path run without mismatch is in the DR-3 row.
   * - DR-3
     - With shorted inputs the speculative loop locks, so one data slicer is never selected during its trim
       search; h1 at mid-code also exceeds the trim range.
     - blocking
     - dfe_select forces the selection of each branch in turn; h1, dLev and the tail amplitude are held at zero
       during offset calibration.
     - Built: cal_force0 to cal_force3 in dfe_select (bench dfe_select_timing, 0 errors with the forced
       branches at all four corners). Logic bench case offset_planted_pair (RTL around the stated tt_025C_1v80
       model): +/-30 mV planted in the even pair from a random state of the speculative loop, the trims end at
       12 and 52 and every other trim lies within one code. The transistor path run without mismatch (make
       offset-path, schematic, tt_025C_1v80, cells of commit 6414b04) trims all five slicers through
       dfe_select's forced selection and the demultiplexers to code 31, each search bracketed and none more
       than one step from its flip. Passed.
   * - DR-4
     - A passive pole network on the summing node drops h0 and adds a self-tail that the DAC must cancel.
     - serious
     - The DAC drives a pole network of its own, and a degenerated pair injects its voltage as a current into
       the preamp loads.
     - Bench sumnode_dr4 (schematic): the summing node's own h2 is 2.62 % of h0 at tt_025C_1v80, 3.57 % at
       ss_125C_1v71, 3.69 % at ss_n40C_1v71 and 1.32 % at ff_n40C_1v89; the pole code moves it by under 0.5
       points, so the pole network is isolated. The h2 is the preamp's peaking undershoot, and a smaller
       degeneration MIM costs the peaking that opens the eye (three attempts in the attempt record of the
       summing node's self-tail). With the summing node extracted the self-tail is 3.77 % at ss_n40C_1v71
       (sumnode_dr4, `signoff sim`). Failed, pending.
   * - DR-5
     - The tail DAC switches about 700 ps after the edge, so at the n+2 sample the pole output is partly
       settled and h3/h2 is not p; the channel's best fit lies below the planned pole range.
     - serious
     - The DAC-and-pole response sampled at the real clock edges feeds the model and the pole regressor; tau
       from 1.0 to 8.1 ns; the amplitude is the realised h2, with a table per pole code.
     - The tail table is characterised with d_full at the latest crossing that the decision path gives for the
       supply (731 ps at 1.71 V, 559 ps at 1.80 V, 427 ps at 1.89 V). With the pole capacitor cut to 8 x 8 um,
       bench sumnode_dr5 gives a realised h2 at code 15 and full amplitude of 104.6, 48.6, 70.3 and 134.8 mV at
       tt_025C_1v80, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89 (schematic; row tail_range of our own, min 40
       mV, judges the same figure on bench sumnode_range, the circuit at code 15 alone, with the planted fault
       taildac_current). Passed. With the summing node extracted the string's tap nodes and the drawn pole
       lines added about as much capacitance as the MIM, and h2 fell to 35.9 mV at ss_125C_1v71; the MIM is now
       5 x 5 um, and sumnode_range on the extracted node gives 107.5, 45.9, 64.4 and 142.6 mV at the same four
       corners (`signoff sim`). h3 still exceeds h2 at every pole code at ss_125C_1v71 and at codes 2 to 15 at
       ss_n40C_1v71 (sumnode_dr5, extracted), because d_full arrives 731 ps after the edge. Open, pending.
   * - DR-6
     - With one error sample per 8 UI and plain majority votes the tail codes dither by 3 to 5 codes and the
       phase ends only by time-out.
     - blocking
     - Error slicer demultiplexed 1:4; dLev and h1 acquired first; dead-zone votes with blocks that double on
       reversal; pole frozen after two reversals; normal exit when no code moves. With the summing node
       extracted the amplitude walked from the mid-code to the few codes the slow corners need one code a
       block (92,326 UI at ss_125C_1v71): it now starts with steps of 4 codes, a halving step halves on a
       reversal or a still block, and the pole takes no votes until the amplitude's step is one. An amplitude
       whose best value lies midway between two codes kept the tail from going quiet (termination sweep at 40
       ohm, 6 mm stub, tt_025C_1v80, model), so the tail also ends after 16,384 words, in the model and in
       dq_adapt.
     - The model bench adapts from mid-codes over four PRBS15 seeds at every corner (row tail_adaptation,
       figures in README's table). make dr6 runs eight seeds and four start phases a corner, 262,144 UI each;
       on the lanes' characterisations with the summing node extracted it settles 127 of 128 runs by 65,536
       UI, the slowest 71,592 UI at ss_125C_1v71 (doc/review/dr6.md, model). The logic bench adapts all eight
       lanes around the stated tt_025C_1v80 model to codes inside the model's 32-seed span without a
       time-out, and PRBS7 then gives 0 errors on every lane (cases adaptation_exit and prbs_error_free, RTL).
       Logic case tail_limit runs the 40 ohm sweep lane: two lanes' tails end on the limit, with no time-out
       and 0 PRBS7 errors (RTL). In make dr6 no run reaches the limit (longest tail 88,896 UI), and every case
       of the termination and stub sweeps ends its training (doc/review/sweeps.md, model). Pending for the
       one slow run (dr6_settling).
   * - DR-7
     - Three coarse strobe bits leave holes of 50 to 95 ps between fine ranges at the slow corners.
     - serious
     - Four coarse bits (taps of at least 52 ps at ff), five fine bits per phase, fine step at most 10 ps and
       fine range at least 1.2 taps at every corner.
     - Bench strobe_rx_dr7 at all four corners (schematic): coarse taps 55.8 to 57.3 ps at ff_n40C_1v89 and up
       to 92.0 ps at ss_125C_1v71, coarse delay monotonic at every corner (an equal path from every tap through
       the select), coarse range 1.36 UI at ff_n40C_1v89, fine step at most 4.34 ps, fine range at least 1.35
       of the largest tap, no gap above one fine step. Passed. strobe_rx_delay at the six crossed corners: fine
       range 1.32 to 1.50 of the mean tap, code order kept.
   * - DR-8
     - A StrongARM samples 150 to 200 ps after its clock edge at ss_n40C_1v71, so a model that centres the
       clock edge samples the transistor lane late.
     - serious
     - A slicer timing bench at every corner gives the clock-to-sampling delay that the eye scan uses.
     - The lane bench prints eye_centre_distance_ui, the distance between the transistor eye centre at the
       slicer input and the model's sampling instant. At tt_025C_1v80 it is 0.14 UI, at ss_125C_1v71 0.12 UI
       and at ss_n40C_1v71 0.09 UI (whole run, schematic), against 0.05 UI. Failed, pending: the transistor eye
       centre lies later than the model's instant.
   * - DR-9
     - The driver swings 0.51 VDDQ, not 1.0 V, and with the pull-down off the far end is open, so a linear 1.0
       V model reads the eye about 1.24 times too high.
     - serious
     - Budgets use 0.51 VDDQ, and the model builds the pad waveform from the switched driver's own edges
       through the channel.
     - The lane bench compares the model's pad eye, built from the switched driver's edges, with the transistor
       pad eye of the same bits. At tt_025C_1v80 the model reads 469 mV against 493 mV (4.9 %), at ss_n40C_1v71
       436 against 467 mV (6.6 %), against 3 %. Failed, pending.
   * - DR-10
     - At ss_125C_1v71 a decision retimed by the other phase's clock has no setup room once the two fine trims
       differ.
     - serious
     - Each phase's decision is retimed on the falling edge of its own trimmed clock.
     - Bench dfe_select_dr10 (schematic) with the fine codes at opposite ends: setup slack 25 to 117 ps at
       ss_125C_1v71 and 44 to 112 ps at ss_n40C_1v71, every decision right, d_full equal to the retimed
       decisions. Passed, with the odd select taking the even flop's master. dfe_select_timing at the six
       crossed corners: setup slack 64.5 to 140 ps, no errors.
   * - DR-11
     - Smooth half-ounce copper already gives about 6.1 dB at 800 MHz, so a roughness factor to reach 6.0 dB
       would fall below 1.
     - note
     - One physical parameter is fitted for 6.0 +/- 0.1 dB and stated in the datasheet.
     - Channel tests (pytest): smooth half-ounce copper gives 5.99 dB, so the roughness factor is 1.0015; the
       loss at 800 MHz is 6.00 dB, and the SPICE pulse matches the FFT of S21 (peak within 0.44 %). The
       datasheet's channel caption, written by scripts/datasheet.py from model/channel.py, states the loss and
       the roughness factor (model).
   * - R2-1
     - An even decision reaches its demultiplexer about 700 ps after the edge while the error slicer changes
       after 300 ps; with divider delay at a slow corner the error word can hold e(n) next to d(n-2), and the
       adaptation then trains on false patterns.
     - serious
     - The error slicer's output is retimed on clk0's falling edge by the same flop as d_even, so both reach
       identical demultiplexers with the same timing. The lane bench compares the demultiplexed error samples
       with the signs expected for their own bits.
     - Built. The lane bench prints error_pairing_mismatches with the error samples paired as built and paired
       one sample early and late. At tt_025C_1v80, 14 error samples differ from the sign expected for their own
       bits, against 32 and 36 when paired one sample early or late (whole run, schematic), so the pairing is
       right; the remaining differences are samples near the error threshold, whose slicer samples at its own
       instant.
   * - R2-2
     - The dividers start in either phase and the gearbox adds its own ambiguity, but no phase of the sequencer
       finds the word alignment, and PRBS7 passes at any shift.
     - serious
     - An alignment phase reads a known marker word and sets a bit slip over all 16 positions; the logic bench
       tests every starting position.
     - Built. Logic bench cases align_positions_0_to_7 and align_positions_8_to_15 align every one of the 16
       start positions (RTL around the stated tt_025C_1v80 model).
   * - R2-3
     - Offset calibration needs the strobe running, and a normal read pulls DQ to 0 V with the termination off,
       which drives about 0.11 mA through the shorting switch (about 60 mV at the slicer, beyond the trim
       range).
     - serious
     - The sequencer waits for a register handshake that confirms a continuous all-ones read before offset
       calibration; the strobe keeps its termination and attenuators on.
     - Built. The strobe legs keep their termination and attenuators on in the lane. Logic bench cases
       read_without_strobe and read_with_toggling_dq end with only the no-strobe and DQ-toggling flags, and
       offset calibration is never entered (RTL).
   * - R3-1
     - The first lane lost 14 and 36 of 150 PRBS7 bits at ss_125C_1v71 and ss_n40C_1v71 with an open eye,
       because the slicer took 529 to 557 ps to decide and d(n) missed its retime; the DAC then switched 741 ps
       after the edge and h3 exceeded h2.
     - blocking
     - A reservoir-tail slicer with a set/reset output latch; the odd select retimes from the even flop's
       master; d_full from a decision window on delayed copies of each phase's clock; a faster pole network so
       that the tail reaches its range with d_full at its latest.
     - slicer_timing 292 and 276 ps at the slow corners; dfe_select_dr10 slack 25 to 117 ps; sumnode_dr5 h2 at
       least 48.6 mV at code 15 (schematic). Whole run: 0 errors in 150 PRBS7 bits at all four corners, eye 303
       and 430 mV tall and 0.98 and 0.81 UI wide at the slow corners (whole .ci/run of 6414b04, tt from its
       deck rerun with rshunt=1e12 after an ngspice error line there). Passed. h2 at least h3 is not met at the
       slow corners (DR-5), pending.
   * - R3-2
     - The tail's pole adapted onto its lower rail at every corner, so the pole half of the pole-zero DFE was
       not exercised.
     - serious
     - The pole range was moved down to 0.48 to 2.96 ns at tt (0.64 to 3.89 ns at ss_125C_1v71) by a smaller
       pole capacitor and a refitted string.
     - Not met. The whole run's model bench adapts the pole to 12 at tt_025C_1v80 and 14 at ff_n40C_1v89 (upper
       rail), 3 at ss_125C_1v71 and 2 at ss_n40C_1v71, where the amplitude falls to 0 to 2 codes because the
       front end's peaking cancels the channel's tail; in the DR-6 run on the same characterisations no corner
       keeps every run two codes inside the range. tail_adaptation is met at every corner (32,716 to 55,524
       UI). The shorter range bought DR-5's tail range, and a range that spans both ends is still to be found.
       Pending
   * - R3-3
     - The threshold DACs' references sat at a fixed 0.45 V while the summing node's common mode moves from
       0.40 to 0.50 V, so the thresholds scaled with the corner.
     - serious
     - thr_dac centres its references on the summing node's common mode (sense_p, sense_n) with a slow loop.
     - Bench slicer_threshold at ss_n40C_1v71 and ff_n40C_1v89 with the common mode at 0.40 and 0.50 V: every
       threshold within 0.17 of a step of code x step over both DACs' ranges (schematic). Passed. At
       fs_125C_1v71 the loop's input pair runs in triode and the h1 threshold lies 2.18 steps off (crossed
       rows, pending).
   * - R3-4
     - Model agreement had no margin: 14.5 to 19.1 % against 20 %, the transistor eye centre 0.14 UI from the
       model's instant and the model's pad eye 4.9 % off.
     - serious
     - The pad waveform from the switched driver into the pad's measured admittance, the strobe path
       characterised into the lane's clock load, the slicer's threshold gain, and the eye compared at the
       slicers' sampling instants.
     - Whole run: model_agreement 12.8 % (tt_025C_1v80, from the rshunt rerun), 7.3 % (ss_125C_1v71), 8.9 %
       (ss_n40C_1v71) and 16.0 % (ff_n40C_1v89) against the row's 20 %, met; the review's 10 % is missed at tt
       and ff, with the slicers' kickback on the summing node named as the missing term. DR-8: 0.004, 0.008,
       0.164 and 0.020 UI against 0.05, missed at ss_n40C_1v71. DR-9: pad eye within 0.18 to 0.55 %, met.
       Pending where missed
   * - R3-5
     - The strobe's coarse delay stepped back at two codes, and the strobe legs' attenuators peaked 5.4 dB at
       800 MHz.
     - serious
     - An equal path from every coarse tap through the select; a 238 fF MIM on each strobe_rx input compensates
       the legs' attenuators for their own load.
     - strobe_rx_dr7 at all four corners: coarse delay monotonic (see DR-7); the strobe legs within 0.22 dB of
       DC at 800 MHz (attenuator_ac on the strobe leg, schematic); the coarse-monotonic test in pytest is an
       ordinary test and passes. Passed.
   * - R3-6
     - A whole signoff run took about 50 minutes with no logic, offset, termination or fault, and would pass
       the time a landing allows.
     - serious
     - Characterisation decks run side by side on two numbered worker slots a bench, the front end's decks
       first; the lane deck's step cap (10 ps) from a convergence test against a reltol 1e-4, 2.5 ps reference;
       the faults aimed at short benches (logic, termination, sumnode_range); the model bench gives way to the
       lane bench (nice 10).
     - The whole .ci/run on a clean clone of 6414b04 took 66.7 minutes on eight cores and 374 CPU minutes (make
       offset-path ran beside it), against 60 and 200; the lane transient cost 7.1 to 8.3 CPU s a bit and each
       corner's characterisation 15 to 25 CPU minutes, run twice (lane and model benches). Missed, pending,
       with the attempts in the attempt records of the lane transient speed and the offset bench's CPU time.
       The model bench's lower priority and the one-run tail_range bench came after that run and are not
       measured
   * - R3-7
     - A trim search through dfe_select and the demultiplexer costs about 25 CPU minutes a sample.
     - serious
     - The twenty-sample search runs on the preamp and slicer bench with alter-stepped trims and all five
       latches read side by side; the path through dfe_select and the demultiplexer runs once without mismatch
       (make offset-path).
     - Bench offset: 126 CPU s a sample on average against an aim of 20 s (five attempts recorded in the
       attempt record of the offset bench's CPU time), so 20 samples cost about 42 CPU minutes at the typical
       corner. Aim missed, pending. The path run without mismatch trims every slicer to within one step (see
       DR-3), at 4613 CPU s once.
   * - R3-8
     - The logic bench needed a corner it does not have.
     - serious
     - The logic bench runs around a stated model in tests/cases/ written by scripts/write_logic_case.py from a
       named characterisation; the lane bench writes its corner's case from its own characterisation, runs the
       RTL's whole sequence around it and takes lane 0's codes.
     - Bench logic: 21 cases and the reset test, 0 failures, about 4 minutes of wall time against the 2 aimed
       at (pending). The lane bench ran the RTL's whole sequence around each corner's own model in the whole
       run and printed every code with its source: termination 26, 37, 34 and 17, h1 10, 10, 2 and 12,
       amplitude 3, 1, 0 and 4, pole 14, 2, 0 and 13 (tt, ss_125C_1v71, ss_n40C_1v71, ff_n40C_1v89), trims 32,
       at 226 to 312 CPU s a corner. Passed
   * - R3-9
     - Benches that probe inside the summing node stop once signoff supplies its extracted netlist.
     - blocking for the layout
     - Label the nets that benches measure in the top cell and measure voltages; device operating-point checks
       stay as recorded schematic runs.
     - The summing node is drawn (layout/sumnode.py) and signoff/lane.toml gives it its layout key, so every
       bench that lists it runs on the flat extracted netlist. Device operating points moved to bench
       sumnode_op, run on the schematic by `make sumnode-op` at the four corners, and crossed.toml's saturation
       rows read it there. Every other summing-node bench instantiates the whole summing node and reads only its
       ports and the nets polep, polen, xtaildac/src5a and xtaildac/src5b, which the top cell labels with their
       schematic paths (tests/test_sumnode_benches.py). sumnode_ac, sumnode_range and the lane ran on the
       extracted netlist under `signoff sim` at the four corners. Passed.
   * - R3-10
     - The flow's own slack mixes the slow and fast corners in one session.
     - serious
     - The flow bench times the routed database again in a fresh OpenSTA session for each corner and prints the
       worse slack.
     - Bench flow (flow/flow_bench.py) extracts the routed block once for each corner (the kit's max RC with
       ss_100C_1v60, min RC with ff_n40C_1v95) and times it in a fresh OpenSTA session with one Liberty, the
       SDC and the 5 % derate, and prints the worse corner's setup and hold slack (tests/test_flow_report.py
       holds its readers). In the two-corner flow the SDC budgets rd_word on clk_rd, so the forwarded pair is
       judged only in the bench's one-corner sessions. Run in the whole run of 7b3bf92: 0 route violations,
       setup −0.030 ns and hold −0.287 ns at ss_100C_1v60 (pending logic_setup_slack, logic_hold_slack).
   * - R4-1
     - The whole .ci/run of 213e358 failed after 103.5 minutes and 572 CPU minutes: bench logic did not finish
       inside its 15-minute time-out, and a two-core CI could not finish inside 120 minutes.
     - blocking
     - The cocotb cases run on Verilator (the reset test stays on Icarus), the flow pads its cells and leaves pin
       access to the detailed router, the characterisation decks and the offset search were made cheaper, and
       each bench's time-out is at least three times its time in a loaded whole run.
     - Whole .ci/run of 41880cd on a clean clone: exit 0 in 45.6 minutes and 231 CPU minutes (logic bench
       0 failures of 23 cases, flow 32 CPU minutes with 0 route violations), with another lane bench beside
       it. The run of 4e5c20c (documents changed only) on a quiet machine: exit 0 in 44.5 minutes and 234 CPU
       minutes. The wall time is met; the CPU is missed by 31 to 34 minutes (pending ci_time, with the split
       in the attempt record Whole-run budget).
   * - R4-2
     - The lane and model benches took each other's characterisation from a results folder of the signoff run.
     - serious
     - The sharing is removed, and every bench runs its own decks.
     - model/ngspice.py keeps no results; in the whole run of 41880cd the lane and model benches each ran their
       own characterisation at every corner (444 to 634 CPU s a corner against the 300 aimed at, pending
       characterisation_cpu). Passed.
   * - S-1
     - Threshold DACs settled in 45 to 61 ns, past the 30 ns blank: h1 trained to 51, eye 80.5 mV at
       ss_125C_1v71.
     - blocking
     - 2 kohm sources, 1 pF, input inverters: 4.2 ns at most.
     - Row adapted_eye_height, lane bench of 68b6975: 250.0 and 348.1 mV.
