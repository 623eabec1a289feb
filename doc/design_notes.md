# Design notes

We record here the design failures met while building the lane, each with its cause and its fix. A failure that is not fixed yet is marked open, with what is left to do. Circuit figures are schematic runs with estimated wire loads, given with the bench and corner that made them.

## Channel and driver

- Bench channel_pad first ran with a 1 ps step limit and took 16 minutes at tt_025C_1v80. With a 5 ps limit a run takes 10 to 19 s.
- The control block of channel_pad stopped at the swing ratio, because vq lived in another plot by then. Its transient and measures were not affected. The deck now reads vq from the plot of the code table.

## Front end

- The first attenuator was compensated for a 30 fF preamp gate, and with the real preamp its 800 MHz response was 6 dB down (schematic, tt_025C_1v80, bench attenuator_ac). The preamp's 300 um lvt input pair shows 0.22 to 0.30 pF at 800 MHz, depending on level and corner, and bench preamp_ac showed that an uncompensated divider drops to a ratio of about 0.22 at high frequency. The capacitance was moved to the series leg (Cs 130 fF, Cp 30 fF). The attenuator's input capacitance then rose from 55 fF to 92 to 113 fF, above its 80 fF share of the pad budget, so the ESD diodes were cut from 60 to 50 um² to hold the pad at or below 418 fF.
- After that fix a spread of ±1.3 dB at 800 MHz remains over the corners, because the MIM corner moves against the gate capacitance. A larger Cp narrowed it little and cost input capacitance. The attenuator overshoots a step by 10 % at 1 UI at ss_n40C_1v71 and undershoots by 1 % at ff_n40C_1v89 (schematic, bench attenuator_step). The model takes both from the front-end step of its own corner.
- The strobe legs use the same attenuator, loaded by the input pair of strobe_rx (about 45 fF) in place of the preamp. Their 800 MHz response is 5.4 dB above DC (schematic AC run, tt_025C_1v80). A cap_mim_m3_1 of about 230 fF from each attenuated strobe leg to vss restores the compensation. Fixed by a 238 fF MIM on each strobe_rx input (see the strobe receiver's notes below).
- A 15 fF wire load on the attenuated DQ net of the lane came on top of the attenuator's own output wire and the preamp gate that the compensation was set with, and cost about 0.3 dB at 800 MHz. It was removed.
- diode_pd2nw_05v5 stopped every transient in which the pad reached vddq, with "timestep too small" (schematic, tt_025C_1v80, bench attenuator_step). The 50 um² diode alone behind 25 ohm fails the same way on a step to exactly vddq, and areas of 5 and 25 um² fail when driven 0.8 V above vddq. Its DC forward current also comes out quantised in steps of 2^-15 A.
- The same diode near zero bias made the transient very slow whenever the pad cell's inner node carried a DC load, as the attenuator does. In plain ngspice runs at tt the first 0.1 ns took 11,544 Newton iterations for 396 time points, and 220 iterations for 108 points with that diode removed. The vddq clamp is now the drain junction of a gate-shorted pfet_01v8_hvt, which is the same p+/n-well junction through the MOS model. It converges with the pad 0.8 V above vddq and leaks 1 pA at tt and 0.8 nA at ss_125C_1v71, and channel_pad completed with it at tt_025C_1v80.
- With 2 pF on vref, 1.1 % of the pad reached vref through the preamp's gate-source capacitance with an 11 ns recovery, which is a data-dependent wander of about 10 mV at the preamp input (schematic AC run of the attenuator_ac circuit, tt_025C_1v80). The decoupling is now 6 pF, which brings it to 0.43 %.
- With a base leg worth 34 LSB legs the termination step at 55 ohm was 2.17 % at ff_n40C_1v89. A base leg of 36 LSB legs keeps the steps next to the 50 ohm code at or below 1.92 % and still reaches 72 ohm at code 0 at ff_n40C_1v89 and 38 ohm at code 63 at ss_125C_1v71.
- A binary conductance DAC cannot hold a 2 % step over its whole code range while it covers 38 to 72 ohm at every corner, because its relative step is largest at code 0. The largest step is 2.78 % at code 0 at every corner (schematic, bench termination_table). The 2 % is held where calibration lands instead, on both sides of the code nearest 50 ohm.
- A single inverter per bit made VREF fall with code. The ladder now has two inverters per bit.
- The threshold DACs first had 10 kohm sources and drew 97 uA each. With 20 kohm sources they draw about 49 uA, and the DNL of the error DAC fell from 0.56 to 0.28 LSB.
- With 20 kohm sources into 2 pF the threshold DACs settled far slower than the words the logic passes over after a pattern change, and the adaptation trained h1 two to three times too high. A step of the error code covered 1 − 1/e of its way after 45.2 ns at tt_025C_1v80, 61.3 ns at ss_125C_1v71 and 56.7 ns at ss_n40C_1v71 (the characterisation's settling decks, schematic), while with the slice's latency the logic votes again on samples taken about 10.6 ns after the change. The threshold still lags on the old side then, and in both patterns that votes h1 up, and a larger h1 makes a larger step. The benches had not shown it, because the model and the logic bench's plant took each threshold at its code at once. With the settling in both, the logic found h1 51 at ss_125C_1v71 against 14, and the eye at the slicers' own instants fell to 80.5 mV (row adapted_eye_height, missed) and the best-phase eye to 99.98 mV (lane bench, summing node extracted, commit 4725044); at ss_n40C_1v71 h1 went from 10 to 36, and bench logic failed three cases at tt_025C_1v80. The DACs now have 2 kohm sources (4 kohm ladder units at w=2.85, ladder drivers, end legs and common-mode sink ten times wider), 1 pF on each output and a small inverter pair on every code bit, which keeps the logic's buffer on about 20 fF and took out a glitch of about 2 ns in the code path. The time constants are 2.8 to 3.2 ns at tt_025C_1v80 and 4.2 ns at worst (the h1 DAC at ss_125C_1v71); the logic then finds h1 13, 14, 9 and 14 at tt_025C_1v80, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89, within a code of the 13, 14, 10 and 14 that the whole run of 41880cd found with thresholds taken at once, and every lane row holds with adapted_eye_height 250.0 mV at ss_125C_1v71 and 348.1 mV at ss_n40C_1v71 (lane bench at each corner, commit 68b6975). At the lane's tt_025C_1v80 codes both DACs draw 1.47 mA in place of 0.15 mA (plain ngspice operating point), and the receiver energy rose from 8.86 to 10.19 pJ/bit there; the lane transient costs about 4 % more CPU (40 ns of the tt deck, both cells side by side).
- The first termination_rl searched the code from the port current, which includes the attenuator, and read −12 dB. It now reads the termination's own vddq current.

## Termination and ZQ calibration

- The first ZQ comparator fed its NAND SR latch straight from the StrongARM outputs. At tt_025C_1v80 the same code (28, with the zq pin 0.48 mV below VDDQ/2) gave cmp = 0 during the search and cmp = 1 in the bracket, so the bracket failed (schematic, bench termination). The NAND inputs loaded the outputs according to the latch state, which favoured the previous decision. Equal inverters now isolate the outputs, and a NOR latch holds the decision.
- With one string of two units on the sense side against the reference divider's two strings of four, the comparator tripped at +1.7 mV at tt_025C_1v80 and +1.9 mV at ss_125C_1v71 (schematic, bench zq_offset). The kickback of the 16 um² input pair moves both inputs by 30 to 40 mV, and the two networks recovered differently. The sense side now has the same two strings of four units, and the trip point is 0.01 to 0.42 mV at the four corners.
- The first mismatch run of the comparator gave a trip point with σ 1.89 mV at tt_025C_1v80 (20 samples, bench zq_offset), against about 1.2 mV from the input pair alone. Latch pairs of 4/1 in place of 2/0.5 and reference units of twice the area brought it to 1.46 mV.
- One deck with the ZQ search and the pad took 87 s at tt_025C_1v80, against 9 s without the bias cell and preamp, because the bias cell slows every time step and every DC point. The search now runs in a deck of its own, and the pad's DC sweep takes 20 mV steps, so the bench takes 7 to 20 CPU seconds a corner.
- The budget for the termination after calibration left out the legs' nonlinearity, which is now its largest term. Calibration at VDDQ/2 sets the low level, and the pad reads 4.0 to 6.2 % lower at its high level (schematic, bench termination, four corners). The worst of 20 mismatch samples is 46.44 ohm at ss_n40C_1v71, inside the 45 ohm limit. Open only as a margin: wider switches would reduce it at the cost of pad capacitance.

## Summing node

- The first Gm pair (W 10 um, 150 uA) ran at a gm/Id of about 4.7. The pole voltage reached the summing node at a gain of 0.26, and the full-scale h2 at pole code 15 was about 7 mV. The pair was widened to 200 um in moderate inversion with a 250 uA tail and 50 ohm of degeneration, and the DAC was raised to 122 uA, which gives 50 mV at tt_025C_1v80.
- In the first tail DAC a disabled cell split its current through two switches from one source node, and those switches bridged polep and polen. With the DAC idle the pole collapsed (τ at code 15 read 5.3 ns instead of 8.2 ns), and at partial codes τ would have followed the amplitude. Each cell now has two half sources, each with its own switch pair.
- With the preamp pair's body tied to its source, the device with the lowest gate (pad at 0.49 VDDQ) left saturation at ss_125C_1v71 with a margin of −34 mV. The body was moved to vdd.
- The first bias loop put an NMOS follower under a PMOS-input amplifier whose output cannot reach the follower's gate, so the reference sat at 0.27 V instead of 0.44 V. A PMOS pass device driven by the amplifier output replaced it. In power-down the amplifier's input pair then conducted backwards from the pulled-up output, 67 uA in all, so the load mirror now has a series switch.
- The first tail bench fed 16 copies from one dp/dn inverter pair and one bias output, and the slow edges and halved currents gave meaningless taps. Every copy now has its own bias cell and its own inverter pair, as in the lane.
- Degeneration resistors below about 120 ohm cannot be split into two res_high_po halves, because the heads alone are 59 ohm at W = 5.73 um. They are single resistors between the sources, and the Gm's 50 ohm is two 100 ohm in parallel.
- DR-4 fails at tt and both slow corners (1.32 % at ff_n40C_1v89). The largest self-tail tap is h2, 2.62 % of h0 at tt_025C_1v80, 3.57 % at ss_125C_1v71 and 3.69 % at ss_n40C_1v71 against the 2 % limit (schematic, bench sumnode_dr4, with the summing node alone and with the pad cell and attenuator in a second copy). It is the recovery of the preamp's own peaking, not a slow tail. A smaller degeneration MIM takes it out, but 22 x 22 um cut the peaking at 800 MHz from 2.35 to 0.48 dB and 30 x 30 um to 1.52 dB, while 34 x 34 um (1.98 dB) still gave 2.32 % at ss_n40C_1v71 (preamp_ac through `signoff sim`, self-tail from plain ngspice runs at pole code 15). The preamp keeps its 38 x 38 um MIM. Open, with the attempts in the attempt record of the summing node self-tail.
- sumnode_dr5 first let d_full cross at 450 ps, the decision path's working target, and read 48.0 mV of h2 at code 15 at ss_125C_1v71. The decision path delivers d_full up to 731 ps after the edge there (bench dfe_select_timing), and at that crossing the same cells gave 27.4 mV (plain ngspice). The bench and the model's characterisation now take the latest transition for each supply. The pole capacitor went from 14.2 x 14.2 to 8 x 8 um, so the DAC charges the pole about 1.7 times faster, and the string was refitted. DR-5 is met at all four corners, with 48.6 mV at ss_125C_1v71 and 70.3 to 134.8 mV elsewhere (schematic, bench sumnode_dr5, and row tail_range on bench sumnode_range, the same circuit at code 15 alone). The common-mode resistors now bound the longest τ at about 4 ns at tt, so the range is 0.48 to 2.96 ns (tailpole_tau).
- h2 is not at least h3 at the slow corners except at the short pole codes (codes 0 and 1 at ss_125C_1v71, 0 to 6 at ss_n40C_1v71), because with d_full at 731 ps the pole is still rising at the n+2 edge. At code 15 it needs d_full by 607 ps at ss_125C_1v71 (crossing sweep of sumnode_dr5). Open, in the decision path.
- The tap deck of the characterisation first held 32 copies and took about 8 minutes at tt_025C_1v80. It is now one deck per pole code with two copies each, and the 17 decks took 133 CPU s at ss_125C_1v71 (plain ngspice through model.ngspice).
- The drawn tailpole holds every PMOS in one n-well at vdd, which the Gm pair's source-tied bodies could not match in LVS. The bodies moved to vdd, which raised the Gm saturation margin from 0.225 to 0.342 V at ss_125C_1v71 (sumnode_op, schematic, `signoff sim`).
- The Gm degeneration of l = 0.48 um is drawn by the kit generator with 0.34 um of body between its heads, and Magic's P+poly.1a asks for 0.35 um. Both halves are now l = 0.52 um, the shortest that passes.
- The first drawn tailpole had no vias between its m1 and m2 straps, so the decoder row's VGND reached vss only through the substrate. signoff's LVS flagged the device it fed, and cut arrays now join the straps.
- Standard cells placed at arbitrary x left gaps narrower than the hvtp, nsdm and li spacing. They now sit on the 0.46 um site grid with a tap cell in every free site.
- The tap switches on the pole network's axis lay about 20 um from the ring's taps (LU.2 allows 15 um). p-taps between the switches, tied to vss by an m4 strap on the axis, fixed it.
- The drawn preamp first left the unused gate contact of each pair and tail unit as a lone 0.31 x 0.23 um m1 pad, under the 0.083 um² minimum area. Each unit's far contacts are now joined in a strip, which also feeds its gates from both ends.
- The pair's and the tail's n-tap rings first had their nsdm 0.35 um apart (nsdm.1 asks for 0.38 um). The tail row moved up 0.2 um.
- The preamp's MIM bars first ran 1.0 um from the capm edge, and Magic's capm.11 asks for 1.34 um to unrelated m3. They moved up 0.4 um.
- The m3 taps on rdeg's heads, placed at the heads' centres, fell off the 5 nm grid. Their positions are rounded to 10 nm.
- A one-piece degeneration MIM would have put its whole bottom plate (36 fF to substrate, Magic on four bare 19 x 19 um units) on sn. xcdeg is now two reversed halves, xcdegp and xcdegn, which LVS needs as separate instances because it keeps a MIM's plates apart.
- The drawn preamp carries 85 fF of wiring on each output against the 15 fF estimate, about half of it inside the pair's own fingers. In preamp_ac with the extracted preamp (plain ngspice) the bandwidth at the preamp pins halves and the peaking at 800 MHz drops by 0.07 to 0.43 dB, while the DC gain holds. The summing node's own h2 at ss_n40C_1v71, pole code 15, goes from 3.65 to 3.78 % of h0. Open with DR-4.
- The tail DAC's unit sources (w = 0.42 um) mirrored from the old two-finger reference gave 67.2 mV of h2 instead of 55.3 mV and cut the sources' vsd in a run of ones from 0.497 to 0.370 V at ss_125C_1v71 (schematic, sumnode_range), because the kit's model gives the narrow unit more current per um than a wide finger. xmref is now 21 of the same units (m = 21), and the sources are written as units (m = 2^k).
- The kit's gate cells in the DAC's select logic cost 2.3 mV of h2 at ss_125C_1v71 (57.58 to 55.32 mV, schematic, sumnode_range). nor2_2 and nand2_2 gave 53.93 mV, because their inputs load dp and dn more than their drive helps, so the _1 cells stay.
- In the first drawn DAC every switch gate crossed dp and dn in an input channel above the gate row (2.5 fF a gate net), and m1 filled between the unit rows coupled the source buses into ibias (120 fF). The channel moved under the row and the m1 between rows went, and the gate nets fell to 1.7 fF. h2 with the extracted DAC went from 42.8 to 45.3 mV at ss_125C_1v71 (sumnode_range), though the pole network's schematic also changed between the two runs.
- The DAC's m1 and m2 straps first had no vias between them (LVS), its tap rings left li and m1 0.12 um apart at the corners, the units' p+ implants were 0.37 um apart across each column gap, and the middle rows were over 15 um from a tap (LU.3). Cut arrays, full-length ring sides, one psdm over the array and an n-tap row under it fixed them.
- With the extracted DAC alone h2 at code 15 falls to 47.45 mV at ss_125C_1v71, against 55.08 mV for the schematic with its estimates (sumnode_range, other cells schematic). The pole lines (16.6 fF each against 10 fF) and the switch gates cost most. The summing node with all three blocks extracted was not run.
- Once the summing node has its layout, signoff simulates it as one flat netlist with renumbered devices and renamed nets (R3-9). The @m probes of preamp_ac, sumnode_dr1, sumnode_dr5 and sumnode_range would each have stopped their bench at every corner. They moved into bench sumnode_op, which runs on the schematic only (`make sumnode-op`), and the other benches now read only ports and the labelled nets polep, polen, xtaildac/src5a and xtaildac/src5b. On the same cells sumnode_op gave exactly the committed benches' figures at tt_025C_1v80 (schematic, `signoff sim`).
- attenuator_ac, attenuator_step, tailpole_tau and the termination bench's pad deck instantiated the preamp, the DAC or the pole network alone, which an extracted run does not define. They now hold a whole summing node, so the Gm current flows in the preamp loads as in the lane. At tt_025C_1v80 the attenuator's worst flatness moved from −0.54 to −0.73 dB and τ at code 0 from 0.406 to 0.422 ns (schematic, `signoff sim`, committed and new bench on the same cells). termination_rl and vref_ladder_table held a preamp of their own too, and now hold a summing node as well.
- ngspice's control language has no sgn(), so sumnode_ac takes the sign of its low-frequency gain as x / abs(x), which makes swapped outputs fail row sumnode_gain.
- A deck taken from a signoff run and rerun in plain ngspice needs signoff's start-up lines (model.ngspice.START_UP, ngbehavior=hsa among them). Without them the summing node's output common mode read 12 mV low in preamp_ac.
- The first assembled summing node ran its supply straps on m3 from each block's pads to the buses. Beside the preamp's degeneration MIM the strap came within 1.2 um of the MIM's bottom plate (capm.2b, capm.11), and at the DAC its cuts merged with the block's own via2 into a shape that is not a rectangle. The straps now stay on the pad's layer out to the bus and drop their cuts on the bus only.
- LVS of the assembled node refused the cw_ estimates of cells/sumnode.spice as ideal elements. They went, because the layout now gives that wiring.
- With all three blocks extracted, h2 at code 15 fell to 35.9 mV at ss_125C_1v71 against row tail_range's 40 mV (sumnode_range on the extracted summing node, `signoff sim`), because the string's tap nodes and the drawn pole lines add about as much capacitance as the 8 x 8 um MIM. A reference of 16 units gave 44.9 mV but raised the pole common mode and cut the DAC sources' vsd from 0.52 to 0.40 V. MIMs of 6 x 6, 5 x 5 and 4 x 4 um gave 42.5, 45.9 and 49.1 mV with the vsd unchanged. The MIM is now 5 x 5 um, which gives 107.5, 45.9, 64.4 and 142.6 mV at tt_025C_1v80, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89 (extracted, `signoff sim`).
- With the slicers and the bias cell listed in signoff/sumnode.toml as cells without layout, signoff judged row sumnode_gain on the schematic only. The deck now includes their schematics itself as the bench's load and source, and signoff notes their 102 devices as in no layout. The summing node itself is extracted.
- The planted fault on the tail DAC's reference patched only the schematic, which an extracted run no longer reads. It now draws the reference with 27 units in the layout and the schematic alike (a first try with 32 units shorted ibias to vdd in the layout), and h2 at ss_125C_1v71 falls to 35.5 mV (sumnode_range, extracted).
- Against the schematic as it now stands (no wire estimates, `signoff sim --schematic`), the extracted summing node lowers h0 at ss_n40C_1v71 from 589.7 to 553.5 mV with its peak about 100 ps later and its own h2 from 4.16 to 3.77 % of h0 (sumnode_dr4), lowers h2 at code 15 at ss_125C_1v71 from 75.4 to 45.9 mV (sumnode_range), stretches τ at tt_025C_1v80 from 0.30 to 2.05 ns into 0.43 to 3.40 ns with steps of up to 16.8 % (tailpole_tau), and costs 3 to 8 % of the gain at 800 MHz (sumnode_ac). The pole steps are open (pending).
- With the summing node extracted, the model's tail adaptation from mid-codes settles only after 92,326 UI at ss_125C_1v71 and 75,948 UI at ss_n40C_1v71 against the 65,536 UI of row tail_adaptation (39,106 and 45,250 UI at tt_025C_1v80 and ff_n40C_1v89; the lane bench's own model run, `signoff sim`). The schematic whole run gave 53,210 and 32,716 UI there. The codes end at amplitude 9 and pole 0 at ss_125C_1v71 and amplitude 2 and pole 3 at ss_n40C_1v71, and the settling figure is the last UI at which a code lies more than one step from its end, The model's own runs on the ss_125C_1v71 characterisation of that lane show the cause: the pole reaches 0 by about 27,000 UI, but the amplitude walks from the mid-code 32 down to 7 or 8 one step at a time, every 2,000 UI in most seeds and every 4,000 UI in the slowest (seed index 4, settled at 92,326 UI). The extracted node needs a few codes of the DAC at the slow corners, so the walk from the mid-code is long. Mended in the logic and the model alike (rtl/dq_adapt.sv, rtl/dq_vote.sv, model/lane_model.py): the amplitude starts with steps of 4 codes, every halving step halves on a reversal or on a block inside the dead zone (so dLev and h1 also leave their coarse steps when they find no direction, and the acquisition ends after 800 to 4,800 UI in place of its 16,384 UI limit), and the pole takes no votes until the amplitude's step is down to one, because while the amplitude over-cancels the pole's gradient drives it towards its lower rail and it then walks back at 512-vote blocks. The amplitude's blocks no longer grow on a still block. On the same characterisations (model only, four lane seeds and four more, 32 runs) the worst settling fell from 92,326 to 50,592 UI; the DR-6 run on them settles 127 of 128 runs by 65,536 UI, the slowest 71,592 UI at ss_125C_1v71 (doc/review/dr6.md). Tried and dropped on the way: the amplitude's blocks not growing alone (worst 57,252 UI on four seeds, then 66,470 on eight), the pole waiting for the amplitude's first reversal (the pole's zero votes grew its blocks and froze it at the mid-code), and a coarse first step for the pole as well (DR-6 worst 68,460 UI).
- The first DAC mismatch bench stepped the tail code with one operating point a code, 0.5 to 4 s each, because direct iteration does not converge in the bias loop even from the last code's solution and every point falls back on gmin stepping. Bench dac_mismatch_tail sweeps one source whose value the bit sources turn into the code, which brings a sample to 105 CPU s at tt_025C_1v80 and 143 CPU s at ss_n40C_1v71 (extracted summing node, `signoff sim`, 20 samples). The threshold DACs, which need no gmin stepping, run in dac_mismatch_thr at about 9 CPU s a sample.
- With the five slicers on the threshold DACs' outputs and their clocks held low, the operating point was not unique. With rshunt = 1e12 a slicer state drew about 0.3 µA from errp and put the error DAC 6 mV low at code 11, and without rshunt a point stopped on a resistor's voltage coefficient (tt_025C_1v80, schematic). The reference inputs are gates, so dac_mismatch_thr loads the outputs with their gate and wire capacitance.
- The tail DAC's schematic writes each bit as one instance with m = 2^k, while the kit's mismatch term divides by the subcircuit's own mult, which m leaves at 1. A `--schematic` mismatch run draws one offset for all units of a bit, and gave 0.52 and 0.53 LSB of DNL in two samples at tt_025C_1v80 against a median of 0.17 LSB in the 20 extracted samples. The DAC's mismatch runs use the extracted netlist, where every unit is its own device.
- Magic's `antennacheck debug` only sets the switch and checks nothing, and the report goes to stderr while Tcl's output goes to stdout. scripts/sumnode_antenna.py asks for the check twice, reads both streams, and fails when the check's start or end line or Magic's feedback count is missing or disagrees with the report. The drawn summing node has no antenna violation (`make sumnode-antenna`).

## Slicer

- A single PMOS StrongARM with a switch tail ran the input quad at about 0.7 V of overdrive. The integration gain was near 1, the integrator nodes passed the quad's saturation limit before the latch moved, and a decision took about 600 ps at tt_025C_1v80. The double-tail split lets a current-limited tail keep the quad at a lower overdrive while the latch draws its own current.
- Output pull-ups driven straight from the decision nodes kept the previous decision at ±5 mV at tt_025C_1v80. The drains of those gates sit at the held state, so their Miller charge favours it. Equal inverters now isolate the decision nodes, and both rest low before every decision.
- A latch stage with a clocked NMOS tail and PMOS holders driven by the integrator nodes decided on the common-mode race before the integrator moved. The latch is now a StrongARM driven by the integrator nodes, with its resets on clk.
- With 0.42 um integrator resets the winning side was still at 0.3 V at the next edge at ss_125C_1v71, so the slicer kept its previous decision at 5 mV. The resets are now 1 um.
- Trim by switched current on the integrator nodes failed three times. A dummy leg on one side only left about 0.5 fF of imbalance, which is about 10 mV. Legs that shared one source node per group joined the two integrator nodes, and a floating trim node was pumped to −0.65 V by the clock, which gave more than 60 mV at code 100000. An R-2R current divider from the tail moved its own capacitance from side to side with the code, and with res_xhigh_po its DC solution converged to a false point (tail at −58 V). The unit for a 1.5 mV step is about 0.2 % of a side's current, too small for a switched device. The trim is now a small pair on the integrator nodes with static gates.
- A trim pair with one gate on a fixed divider gave +39 and −61 mV at tt_025C_1v80, because the pair's current is square law in its gate voltage. Both gates are now moved in opposite directions, which makes the trim linear.
- DR-1 was not met by the first slicer: clock to outp at 5 mV was 529 ps at ss_n40C_1v71 and 557 ps at ss_125C_1v71, against 300 ps. A set/reset output latch, lvt cross-coupled devices in the latch and a tail fed from a 200 fF reservoir that is refilled while clk is low bring it to 292 ps at ss_125C_1v71 and 276 ps at ss_n40C_1v71 (schematic, bench slicer_timing). Without the reservoir the tail node sank to 0.75 V during reset and took about 50 ps to recharge after the edge. The attempts are recorded in the attempt record of the slicer timing.
- The stored faster-decision cell (the third attempt) lacked the integrator's cross-coupled pair. Both integrator nodes then rose to the tail and the latch started from about 1 mV, and it took 438 ps at ss_125C_1v71 (plain ngspice). The pair is back, at 3 um.
- The threshold gain depended on the input common mode against the references' 0.45 V: with 0.3 V of threshold it moved by 111 mV at tt_025C_1v80 and 146 mV at ss_n40C_1v71 between an input common mode of 0.40 and 0.50 V. thr_dac now centres its references on the summing node's common mode with a slow loop, and the reference gates see 500 ohm like the inputs, since kickback on the inputs alone moved the gain by 2 % over that range even with centred references (plain ngspice, tt_025C_1v80). Over both DACs' code ranges every threshold now lies within 0.16 of a step of code x step at both common modes (schematic, bench slicer_threshold, ss_n40C_1v71 and ff_n40C_1v89).
- With the latch resets and a 7 um clock inverter on clk, the slicer's clk pin carried 17 fF, against 9 fF before. The resets now take a delayed clock and the pin carries 9 fF (bench slicer_timing).
- The slicer draws 315 uA at ff_n40C_1v89 and 285 uA at tt_025C_1v80 (bench slicer_timing). Open at ff_n40C_1v89, 5 % above the 300 uA of the budget.
- A threshold bench that simulated thirty thr_dac instances in every transient ran more than 19 CPU minutes at tt_025C_1v80 before it was stopped. The DACs are solved once at their operating point, and the slicers then see ideal sources at those voltages.

## Select, demultiplexers and divider

- The first dfe_select_timing deck did not finish in 12 minutes, with 2000 devices, a 2 ps step limit and every node saved. It now saves only the judged vectors, allows a 10 ps step, uses seven setup replicas for each polarity and loads the outputs with the demultiplexer's input capacitance, and it runs in about 80 s.
- A serialiser on the retimed outputs, switched by a C-element on clk0 and clk180, gave d_full 980 ps after the sampling edge at tt_025C_1v80, and the flop's output inverters were overloaded (70 ps). The inverters were upsized and the serialiser now takes the selected decisions before the retime, switched by clk0. That gave 841 to 877 ps, and two-stage output buffers then brought it to 807 to 834 ps. The value in each window is the same as from the retimed decisions.
- d_full moved 810 to 900 ps after its sampling edge over the corners, because clk0 alone switched the serialiser half a UI after the decision. A window from delayed copies of each phase's clock now opens when the worst 5 mV decision is valid, and d_full moves 447 to 731 ps after the edge at tt_025C_1v80 and the slow corners and 353 to 427 ps at ff_n40C_1v89 (schematic, bench dfe_select_timing), rising about 100 ps before falling. Open against the 450 ps working figure: the window must wait for the slowest decision, and the output stage adds two gates. The select draws 0.71 to 0.76 mA, above the 0.5 mA budget line.
- d_full and d_full_b were 63 ps apart at tt_025C_1v80, because the pass gates open through the pfet on one edge and through the nfet on the other. A weak cross-coupled pair between the buffers' middle nodes brought it to 38 ps.
- clkdiv with six input inverters left only 225 ps between the sampling edge and the next d_even transition at tt_025C_1v80. With two, the demultiplexer made 3 word errors at ff_n40C_1v89 with clk180 100 ps late, because d_odd then changed about 100 ps before the capture edge. Four inverters pass both.
- Bench demux_function first took its margins at the rising edges of the local clocks. A flop's master closes when the earlier of its two clocks falls, one inverter sooner, so the bench now measures there.
- The first select used one OAI21 and an inverter for the other polarity, and at ss_n40C_1v71 the decision was valid at 453 ps with 76 ps of slack. Tristate inverters in place of the pass gates were slower (476 ps). Forces on the branch inputs put logic on the slicer path, and an AOI22 version made 65 errors while a pass-gate version was valid at 495 ps. The fix is an OAI21 and AOI21 pair fed from both flop outputs, valid at 419 ps with 110 ps of slack (schematic, ss_n40C_1v71, bench dfe_select_timing).
- DR-10 failed at ss_125C_1v71, with slack of −209 and −160 ps at opposite fine codes, because the slicer took 420 to 560 ps. With the faster slicer the odd select still waited for the even flop when clk180 led by 150 to 200 ps, and its decisions were retimed wrong. The odd select now takes the even flop's master, and the setup slack is 25 to 117 ps at ss_125C_1v71 and 44 to 112 ps at ss_n40C_1v71 with every decision right and d_full equal to the retimed decisions (schematic, bench dfe_select_dr10, late=0 and 1). The bench also found its data edge in a first run after a change of strobe_rx moved the clock by 2.7 ns.

## Strobe receiver

- The first bias diode was a pfet_01v8 2/1. It needed 1.52 V of source-gate voltage at 20 uA at tt_025C_1v80, which left the bias cell's sink at 0.28 V. The diode and tail are now pfet_01v8_lvt (4/1 and 60/1), and the ibias pin sits at about 0.92 V.
- The first taps used L = 0.5 um to reach 52 ps, and a tap then took 320 ps at tt_025C_1v80, because pfet_01v8 at that length is far weaker than expected. The taps went back to L = 0.15 um.
- The first CMOS converter used L = 0.3 um inverters behind an 8 um pair. The pair did not switch fully, the first inverter swung only 0.33 to 1.24 V, and the two inverters took 480 ps at tt_025C_1v80. A 16 um pair and L = 0.15 um inverters cut that to about 170 ps.
- With minimum PMOS in the mux's NAND4 and NAND2, sel came out at 42 % duty cycle at tt_025C_1v80 and clk180 was 122 ps early. Wider PMOS in NAND4 (1.5 um), NOR2 (3 um) and NAND2 (2.4 um) brought sel to 48 % and the skew to about −40 ps.
- The duty cycle drifted by about 6 ps per tap, to 40 % on clk0 at coarse 15 at ss_n40C_1v71, because the second tap inverter drives a select gate as well as the next tap. A wider PMOS there (0.95 um) holds 51 % at ss_n40C_1v71, while a first try with L = 0.18 um in the first tap inverter overshot to 77 %. Open at ff_n40C_1v89, which still reaches 43.5 % at coarse 15.
- The clk180 skew grows with the coarse code, from −34 ps at coarse 0 to −96 ps at coarse 15 at ff_n40C_1v89 (schematic, strobe_rx_dr7 sweep), because the tap chain shifts the duty cycle. The odd fine trim can take it out, but it uses up to 1.1 of the fine range there. Open.
- The first fine trim (2 fF units on both inverter outputs, 1/2 drivers) gave 17 ps per code at tt_025C_1v80. The load moved to one node behind a 2/4 driver, which gave 1.9 ps per code and a 57 ps range at ff_n40C_1v89, below 1.2 times the 68 ps largest tap. The unit grew to 3.1 fF, which gives 3.2 ps per code and an 85 ps range at ff_n40C_1v89 and 8 ps per code at ss_n40C_1v71. The 2/4 driver also stretched clk0 to 61 % duty at fine code 31 at ss_n40C_1v71, so its PMOS became 6 um.
- DR-7 fails at every corner because the coarse code is not monotonic. The smallest coarse step is −16 ps at ff_n40C_1v89, −12.3 ps at ss_n40C_1v71 and −21.7 ps at ss_125C_1v71 (schematic, bench strobe_rx_dr7), and test_coarse_taps_are_monotonic fails at tt_025C_1v80 with −20 ps. The NAND4 that gathers four taps is slower for an input lower in its NMOS stack, because the stack's internal nodes hang on the output while the lower device is off. Each code inside a group therefore gains about 20 ps on top of the tap, the next group starts 60 ps early, and the true tap is about 45 ps at ff, below the 52 ps target. A full one-hot decode with NAND2 gates did not change this. Open. The mux needs identical paths for every code, for example a buffered tap into a transmission gate on a shared node, and then a longer tap (about 60 ps at ff) to restore the coarse range.
- The reachable-delay gap assumes that coarse and fine delays add, but at ss_125C_1v71 the (15, 31) delay is 7.9 ps off the sum, about one fine step (schematic, bench strobe_rx_dr7). Open until a full 512-code run confirms the gap.
- A characterisation deck of 47 copies side by side took more than 20 CPU minutes at ff_n40C_1v89 before it was stopped, because every copy's edges set the time step of all of them. The sweep now runs one copy through 48 alterparam runs in one ngspice session. It takes about 3.5 to 4.5 CPU minutes a corner, still above the 3 minute target, so this is open.
- A deck of many copies needs gmin stepping for its operating point, because the chain behind the self-biased inverter has no defined DC state. `.options itl1=1000` lets the plain Newton solve succeed at ss. At ff_n40C_1v89 ngspice prints a singular-matrix warning on the way, which the characterisation accepts.
- In the DR-10 deck at ss_125C_1v71 the clock period settles from 1295 to 1250 ps over the first 20 cycles while the AC-coupled input settles. That moves the sampling point by about 100 ps through an eye that the deck centres on the early edges. Open.
- The coarse mux is rebuilt so that every tap passes the same buffer, two transmission gates and gates, and each tap has two equally loaded inverters. DR-7 now passes at every corner: taps of 55.8 to 57.3 ps and a range of 1.36 UI at ff_n40C_1v89, monotonic everywhere, fine step at most 4.34 ps and fine range at least 1.35 of the largest tap (schematic, bench strobe_rx_dr7 at all four corners). The duty drift along the line, the growing clk180 skew and the NAND4 stack items above are closed.
- The MIM trim units with floating bottom plates remembered when a code was set: at ff_n40C_1v89 a code read 1.3 periods after a change was 7.8 ps off a static run. On one node the trim also made a 470 ps edge and 54 % duty at fine 31 (ss_n40C_1v71), and its range spread 2.9 times from ff to ss. The trim is now two equal stages loaded with NMOS gate capacitors whose sources and drains the code drives, and its range spreads 1.5 times.
- The trims' code lines took 360 ps for the top bit behind 0.42 µm drivers. The drivers now scale with the bit.
- The mux's transmission gates rippled the select lines by ±35 mV, which moved clk180 by about 5 ps between coarse 7 and 8 at ss_n40C_1v71. The lines are now buffered and held by MOS capacitors (1.4 ps left), and the unselected group gates hold their outputs.
- The last clock inverter at 3/7 made 285 ps edges at ss_125C_1v71 into three 15 fF slicer pins, dfe_select and clkdiv. Three stages up to 20/56 give 50 to 54 ps at the slow corners, and the receiver draws 2.25 to 2.94 mA (schematic, bench strobe_rx_delay).
- With 200 kohm of self-bias the delay still moved by 8 ps and the clk180 skew by 16 ps 15 ns after the strobe started (ss_n40C_1v71). At 100 kohm it settles in about 10 ns.
- The strobe legs' attenuators were 5.4 to 6.4 dB above DC at 800 MHz with only the strobe receiver as load. A 238 fF MIM on each receiver input now stands in for the preamp gate, and the legs sit within 0.22 dB of DC at every corner (schematic, bench attenuator_ac). The open item in the front end is closed.
- The characterisation steps the codes in two independent decks. ngspice's `meas ... td=` read a crossing 5.6 ps off when td fell inside an edge, so the edges are found in Python from the written waveforms. Reads too soon after a code change were 6 ps (coarse) and 13 ps (fine 0 to 31) off, which set the holds and windows. The additivity item above is closed. The CPU item stays open: the new decks took 136 to 176 CPU s a corner against about 120, measured on a machine loaded to 12 to 16 on its 8 cores, where the old sweep took 360 s.

## Model and lane bench

- In the first lane cell each termination sat on the pad cell's inner node, behind the secondary ESD resistor, where it would read about 150 ohm. The terminations moved to the pad nodes. The attenuator gained a vdd port for its calibration inverter, because an NMOS shunt switch that opens on cal high needs cal inverted, and the lane instances now use it.
- model.ngspice.standalone wrote no .spiceinit, so ngspice ran without hsa mode outside signoff and the termination read about 1 % low. The front-end test and the strobe characterisation wrote their own, and standalone now writes one with `ngbehavior=hsa`.
- The lane and characterisation decks saved every node, and the summing-node characterisation with 32 copies of the summing node took 7.8 GB. Decks now save only the vectors they write, and the tail is simulated at pole codes 0, 3, 6, 9, 12 and 15 and interpolated between them.
- The first characterisation deck of the pad edges and front-end step carried ten idle slicers as loads and took over five CPU minutes for 72 ns. The slicers were replaced by their estimated input capacitance (about 14 fF each on every preamp output), and the deck takes about 2.5 minutes.
- The model builds the pad waveform from the driver's rising and falling edge responses and sums the settled values of old edges. The measured edges were cut after 46 UI, 1.3 mV short of the swing, so on PRBS15 the sum drifted and 30 % of the adaptation's decisions were wrong. Each edge is now closed to the exact swing by a ramp over the second half of its window.
- The eye scan chose the odd phase's best eye, which lay one UI from the even phase's eye. No shared coarse code could reach both, and the chosen codes closed the eye. The odd phase now takes the open eye nearest the even target.
- An exit counted in blocks of each code's current length came too early. A pole at 16-vote blocks with a weak gradient stood still for three blocks, and the phase ended with the pole up to three codes short in 8 of 40 runs. The exit now waits until neither tail code has moved for 3 x 512 votes. The logic needs the same rule, and its adaptation time-out needs room above the latest exit of the sweep (84,648 UI).
- On a clean channel dLev toggles between two codes for ever, because the 4 mV step is four times the noise. dLev is left out of the exit rule.
- A dLev held after acquisition ended up to two codes off when the mid-code tail left a wide residual. The error slicer then saw almost only one sign, and in one run the pole wandered by four codes. dLev now keeps tracking on the tail pattern.
- Run free past the exit, the pole and amplitude drift together along a shallow valley of the error, one pole code trading for about two amplitude codes. The drift starts from a dead-zone move, which at 2 sqrt(N) happens in about one block in twenty. Every code now holds at the exit, as the sequencer does.
- With the amplitude left adapting after the exit, one of 40 runs at the planted tail (30, 14) dithered over amplitude 29 to 31 and counted as two codes off until 233,672 UI. Near that pole one amplitude code is about 0.6 mV against 1 mV of noise. With the codes held at the exit every run meets 65,536 UI.
- The acquisition is decision directed, so it needs an eye that the starting codes open. A channel with h1 = 140 mV above h0 = 120 mV, started from h1 = 0, gave 25,170 errors in 65,536 UI and h1 never moved off zero. The adaptation starts from mid-codes, from which the same channel is acquired without a decision error.
- From the architecture's mid-codes (amplitude 32, pole 8) with h1 at mid-code the equalised eye is closed at tt, because the realised tail at pole code 8 sums to several times the channel's tail. With the edges closed and h1 starting at mid-code the adaptation still converges, since the decisions recover as dLev and h1 are acquired, and it ends at amplitude 15 and pole 0. The pole sits on its lower rail, as it already did in the flow check on a synthetic lane whose tail falls faster than the quickest realised tail. DR-5 asks for a result away from both rails. Open.
- The error slicer has one 4 mV threshold DAC, while its threshold is dLev + h1 (or dLev − h1 during acquisition) with h1 on a 2.4 mV grid. The model uses the exact sum. Open until the logic's mapping of the sum to one error code is stated and the model follows it.
- A swap-by-swap closure of the lane, with stand-ins first and then one transistor block at a time, was not completed. The slicer's characterisation looks for a sampling flip that the stand-in flop does not give, so the stand-in lane could not take codes from the model. Open.
- The lane transient ran with its 5 ps print step as the step cap and cost 11.4 CPU s a bit at tt. A 10 ps cap keeps the bits and words and moves the eye and energy by less than 0.7 % against a reltol 1e-4, 2.5 ps run, for 7.5 CPU s a bit (Lane transient speed and characterisation time, Convergence test at tt_025C_1v80). Looser truncation limits only added rejected steps.
- Device bypass was 8 % cheaper at tt, but at ss_n40C_1v71 the operating point converged with the bias cell's pd_b at 0.86 V although pd is tied low, and the lane never clocked. The bench fails there, as it must, and bypass stays out of the lane deck.
- A reference with abstol 1e-13, vntol 1e-7 and chgtol 1e-16 found no operating point (timestep too small). The lane's operating point needs gmin stepping because one node is singular at DC (xsel.even_sel_n on the committed cells, xdm_err.di on the working tree), so tighter absolute limits fail first there.
- The model's code choice took 4.5 CPU minutes in a script run outside signoff, against 11 CPU s, because numpy's BLAS started a thread a core on a loaded machine. signoff sets OPENBLAS_NUM_THREADS=1 for its commands, and scripts run outside it need the same.
- The characterisation ran deck after deck. The blocks now run side by side on two worker slots a bench, and a failing deck stops the others at once. The front end's four decks (tables, pad edges, pad load, strobe path) then ran one after another inside edges_and_step, 762 CPU s at tt, and set a corner's wall time. The last three need only the termination code and now run side by side after the tables.
- The model superposed the driver's rising and falling edge responses at the pad. The open-drain far end makes every slow tail and echo depend on the driver's state when it returns, so on the tt lane pattern the sum read 87 mV low on average and 160 mV at worst (plain ngspice front-end run, tt_025C_1v80), and the slicer input 43 mV low, which set VREF 7 codes off the transistor eye's centre. The pad now comes from the driver's conductance solved with the channel's SPICE network and the pad's measured admittance (model/pad.py): 0.47 % and 1.2 mV from the transistor pad eye (`signoff sim` lane, tt_025C_1v80).
- With the distributed channel model the pad eye read 1.7 % low against 0.5 % with the SPICE network that the lanes run, so the switched line uses the network.
- The model's pad still read 5.5 mV off in its eye's vertical centre (DR-9 asks 5 mV), 5 mV high on highs and 2 mV on lows, because the termination's legs are 4 to 6 % stiffer at the high level than the linear load. The pad's measured DC current now bends the waveform between the levels (1.2 mV).
- The front-end step was read from the start of its 20 ps source ramp, so the slicer input came out 10 ps late. It is read from the ramp's middle.
- The model's clocks were 105 ps late at tt_025C_1v80, which is most of DR-8's 0.14 UI. strobe_rx's tables come from trapezoids through 1.5 kohm, and the real strobe legs drive it much faster. A strobe path run (drivers, channels, pads, terminations and attenuators into strobe_rx) set them 30 ps early with 50 fF of clock load, and with the lane's five slicers, select, divider and wires on the clocks they are within 3 ps of the lane's clocks (two plain lanes and the `signoff sim` lane, tt_025C_1v80).
- The sumnode characterisation counted the summing node's offset twice, once inside the front end's measured offset and once from its own static run. It is counted once. On the schematic it is 4 nV, so nothing moved.
- Thresholds were taken at their DAC steps, while the slicer's threshold is 1.09 times its reference difference at tt, so h1 and dLev were 9 % small. The model takes the slicer's threshold gain and the DACs' offsets, and the error slicer's threshold at the one code that the logic sets (dLev plus 0.6 of h1, rounded).
- The acquisition runs under the mid-code tail, eight times the channel's own at tt, and left h1 anywhere between 9 and 19 codes over eight runs with dLev + 0.6 h1 always right; on the first lane this put the eye 26 mV off the thresholds' centre. A refinement of dLev and h1 after the tail exit, in blocks of 64 votes, now ends the 32 runs of each corner's DR-6 run with h1 within three codes of each other (9 to 10 at tt, model). Blocks of 16 there ended the refinement at once, because a block of 16 spans one pattern and half its votes are then undecided.
- A small tail leaves the pole without gradient, and it wandered: one run in eight at tt settled after 93,404 UI, and two in six at ss_125C_1v71 after 65,536 UI (worst 77,542). The amplitude's and pole's blocks now also double on a block inside the dead zone, the pole freezes after two such blocks in a row at 512 votes, and it votes zero below two amplitude codes. All 128 runs of the DR-6 run then settle within 65,536 UI (worst 65,276 at ss_125C_1v71, model).
- At ss_125C_1v71 the adapted amplitude is 0 to 2 codes and at ss_n40C_1v71 it is 0, because the front end's peaking cancels the channel's tail (h2 −3.7 mV at ss_n40C_1v71, model). The pole then rests where the amplitude left it, down to code 0, so R3-2 stays open at the slow corners. Open for the summing node: its peaking or pole range must leave a tail there.
- The transistor eye at the slicers' sampling instants is 33 mV below its best phase, 40 ps away, because the five slicers' kickback pulls the summing node 15 to 25 mV toward zero from 100 to 200 ps after each clock edge (`signoff sim` lane, tt_025C_1v80). The model leaves it out, which makes its agreement at the sampling instants 11.9 % against the review's 10 %. Open: a summing-node run with its five clocked slicers would characterise it.
- The tail table was characterised with d_full crossing 450 ps after its edge, the decision path's target, while the lane read 508 ps at tt_025C_1v80 and an earlier lane with the previous slicer cells 844 ps. The characterisation now takes the latest crossing that bench dfe_select_timing gives for the corner's supply (see the Summing node section).
- With one worker, a failing deck gave its slot back before the pool marked the failure, so a waiting deck could start in between (three decks launched where one was expected, in 6 of 30 runs of the pool's test). The failure is now marked while the failing deck still holds its slot.
- With the slots handed out in the order asked for, the front end's pad edges deck waited 150 s behind the sixteen summing-node tail decks, and the model bench's characterisation took 892 s of wall time (`signoff sim` model, tt_025C_1v80). A free slot now goes to the lowest-ranked waiting deck, with the tasks ranked in the order given, and the same bench took 792 s.
- The lane bench now takes termination, trims, h1, err_code, amplitude and pole from the logic's full sequence around the corner's model. That sequence plants slicer offsets of up to ±20 mV in its plant, so lane 0's trims (41, 21, 43, 42 and 20 at tt, plain Python on the saved characterisation of the `signoff sim` lane run) put 13.5 to 18 mV of offset into the mismatch-free transistor slicers. The code run now plants no offsets, and the whole run put trim code 32 on every slicer at all four corners.
- In the whole CI run the lane at tt_025C_1v80, with the logic's codes (amplitude 3, pole 14), printed "Error: 4.53493e+201, 2 out of range for ^" from the body source of a resistor in the error threshold DAC during the transient, and the bench failed, although ngspice went on to the end. A Newton iteration had sent a node of that DAC far out. The same deck in plain ngspice gave the same error, and with `rshunt=1e12` (1 Tohm from every node to ground) it ran without it, on the same time points, with the same 150 bits and 0 errors and energy within 0.06 % (plain ngspice of the deck that signoff wrote, analysed by the bench's own code). The lane deck now carries rshunt; the whole run's decks of the other three corners, rerun with it in plain ngspice, gave the same bits, eyes, energy and agreement as in the run. The model bench then gave way to the lane bench (nice 10), because the lane's characterisation, logic run and transient are the longest chain of the run; since the two share their characterisation decks it no longer does, or the lane would wait for decks run at low priority.
- The model's adaptation at tt_025C_1v80 ended as late as 247,230 UI in the DR-6 run (`make dr6` on the whole run's characterisations), because the pole wandered near its upper rail, and the logic's adaptation time-out of 262,144 UI a lane was then only 6 % above it. With the coarse amplitude steps (Summing node section) the latest exit of the DR-6 run on the whole run's extracted lanes is 118,490 UI (tt_025C_1v80, model, make dr6 on the characterisations of b38c6e9), under half the time-out.
- With the summing node extracted the whole .ci/run took 84 minutes (5,038 s, the landing's CI record of commit 7f2963e) against 52 before it. Three changes answer it. The lane and model benches characterised the same blocks at each corner twice, so a deck's result is now kept in the signoff run's own folder (spice_cache beside spec/, emptied by signoff at every run), keyed by the deck's text and the contents of every file it includes less comments, and the second bench to reach a deck waits for it and takes its result. The front end's pad load and DC transfer, two copies of the front end in one deck, needed gmin stepping at every point at -40 C and took over 25 CPU minutes at ff_n40C_1v89 (plain ngspice on the deck of a lane bench run); the two sweeps in decks of their own took 114 and 139 CPU s with the same figures to the last digit, and they now run side by side (45 and 43 CPU s at ss_125C_1v71). The three signoff configurations now run side by side in `make signoff`, each into its own log. The lane bench's characterisation at ss_125C_1v71 then took 1,692 CPU s (`signoff sim` lane, extracted). A whole run of that tree was stopped after 35 minutes with three of the four lanes still characterising: signoff had started the four lane benches beside the twenty offset samples, so the lanes' chain of characterisation, logic and transient shared the cores with them. The lane bench now runs at a niceness of -5, so its chain goes ahead where the machine allows it (a note is printed where it may not). The pad edges deck also held two circuits, the channel's edges and the front end's step: apart they took 115 and 115 CPU s against 430 s together at ss_125C_1v71, with the pad edges equal to 1e-10 V and the step within 0.01 % (plain ngspice on the `signoff sim` lane run's netlist), and they now run side by side. The transient carries 136 bits in place of 150, a whole PRBS7 period after the eight bits that the eye passes over and one more, which the rows' 127 bits allow. In the next whole run the lanes' characterisation still ended 18 to 24 minutes into the lane configuration, with two decks a lane at a time; the lane bench now keeps three at a time. The termination bench's pad deck swept its DC current with the extracted summing node attached, and every point needed gmin stepping at -40 C; the DC sweep now runs in a deck of its own without the summing node, whose gates draw no current, beside the AC deck that keeps it, and the bench printed the same figures at ss_n40C_1v71 (46.819 ohm, -23.72 dB, `signoff sim`) in 1 minute 40 s against 2 minutes 33 s on a loaded machine. Sharing results is now asked for by the simulator that wants it (the lane bench's), since a deck that writes its own files, as the termination bench's do, cannot take another's result. In the whole run of that tree (clean clone of b38c6e9, 52 minutes 55 s) every lane row passed, and one of the twenty offset samples ran past its 20-minute time-out: the samples that start beside the lanes get a small share of the cores until the lanes' characterisation ends. The offset bench's time-out is now 45 minutes, for about 200 to 460 CPU s a sample.
- The logic's stated models and pole weights were written again from the whole run's tt characterisation, on the cells that landed. The logic then chose pole 0 in place of 2 at ss_125C_1v71 (amplitude 1, h1 10), and with rshunt in the deck the lane's operating point there came out with the summing node at 1.35 V in place of 0.57 V, the bias cell in its normal state, so the lane made 67 errors in 150 bits (plain ngspice of the deck that signoff wrote, with the new codes). Without rshunt the same codes gave the normal operating point, and with rshunt the codes of the whole run gave it at all four corners. The lane therefore has a second DC solution in the summing node that the solver's path can reach. The weights and stated models were returned to their earlier state, so the lane runs the codes of the whole run. Open: the summing node's false state must be removed in the circuit, not avoided by the codes.
- The pool's test of a failing batch failed once in a whole run (clean clone of 2d6b4be): the broken deck's parse error ended it before the long deck's thread had started its ngspice, so the long deck was refused instead of stopped. The broken deck now fails after a short transient of its own, which gives the long deck time to start.
- The lane and model benches shared each deck's result through a folder of the signoff run, so a bench rerun alone, or with a fault planted in a copy, did not stand on its own simulations (R4-2). The sharing is gone: each bench runs its whole characterisation, and the decks were made cheaper instead (below).
- The pad's DC current and the front end's DC transfer were DC sweeps, and with the extracted summing node every point needed gmin stepping at every corner (80 to 157 CPU s a sweep). They now come from 8 us transient ramps with a corner at each table level, within 0.05 mV and 0.2 uA of the sweeps.
- Decks that hold the channel drift by about 3 mV on a quiet line with a 50 ps ceiling on the time step, and the low level is 2.6 mV off at 20 ps, so they keep a 10 ps ceiling. The pad levels now come from two operating points (driver off and on), because the old low level, read 30 ns after the fall, sat about 1.5 mV above DC.
- The strobe receiver takes about 15 ns to settle after the strobe's first edges, whatever state the pads start in. The strobe path deck runs 24 cycles in place of 32 and extrapolates the phase's geometric settling from three groups of the last nine edges (within 0.45 ps of the 32-cycle result). Its 10 ps ceiling puts the clocks 1.0 to 1.9 ps later than the old 5 ps, which moved the fine codes by one at tt_025C_1v80 and ff_n40C_1v89.
- The strobe tables ran without KLU. With it they give the same delays in about two thirds of the CPU.
- The summing node's tail decks took 24 to 39 CPU s each for sixteen pole codes. Coarser fixed ceilings (20 to 50 ps) put the error into the one DAC switching event that differs between the two copies, and denser breakpoints made it worse, since each restarts the integration at first order. The decks now run at reltol 1e-4 with a 100 ps ceiling (h2 within 0.17 mV of a 2.5 ps reference), at pole codes 0, 3, 6, 9, 12 and 15, and the other codes are interpolated tap by tap with a cubic spline in the code (within 0.5 % of h2 at three corners, tests/test_sumnode.py).
- Four pole codes as eight copies in one deck took 89.8 CPU s against 4 x 19.4 s as separate decks, because the larger matrix costs more a Newton iteration, so each code keeps its own deck.
- Open: the logic's three-bit pole regressor weights, computed from the interpolated tables, differ by one LSB at a few codes (12 at tt_025C_1v80, 1 and 5 at ss_n40C_1v71). The RTL's weight package comes from the stated tt model in tests/cases/, which was not written again here (logic_weights_stale).

## Behavioural stand-ins

- The behavioural strobe stand-in first made its sixteen taps from ideal lossless T lines. With the XSPICE flops of the divider and demultiplexer stand-ins downstream, the transient step collapsed to about 1e-14 s and 2 ns took two minutes. The taps were remade as buffered RC stages, and the stand-in lane then ran 60 UI in 14 s.
- The behavioural termination and attenuator stand-ins wrote their B-source switch conditions inside braces, which ngspice evaluates once at parse time, so the pad read kilovolts. The braces were removed.

## Logic

Figures here are from the logic bench (`python tests/logic/run_logic.py`, Icarus 13 and cocotb 2.1 around the stated tt_025C_1v80 model of tests/cases/logic_model_tt.json) unless the line says otherwise.

- The sequencer took the ready bit left from the phase before, because the register block clears it one cycle after the phase changes, so alignment ran on the all-ones read and timed out. Ready is ignored while its clear is under way.
- The lane registers were decoded from paddr[6:4], so lane l read lane l + 4 and every trim check failed. They are decoded from the offset to 0x40.
- At the start codes the tail of a long run of ones (217 mV at amplitude 32, pole 8, from the model at tt_025C_1v80) outweighs the all-ones level of 232 mV less h1, so the read check saw zeros and flagged DQ toggling. The tail amplitude is held at zero during the read check as well as during offset calibration.
- With three blank words after each change of the error threshold, one word a chunk was still voted under the previous threshold, because the plant's two words of latency and the logic's own input registers make four. Two lanes ended at h1 27, outside the model's span of 11 to 24. The default is now six words. The slice's real latency from error code to demultiplexer word is not simulated in transistors, so the margin is open.
- Icarus 13 counts the ones of an expression wrongly: $countones(a ^ b) in a clocked or combinational block gave the count of a alone or an unrelated value, while $countones of a signal is right. Every count now takes a signal of its own. Yosys is not affected.
- The first vote module made a reversal's move with the old step, not the halved one. The vote cases against the model's Vote found it, although the full sequence had passed with it.
- The first trim search stopped at the highest code below the flip, and one trim of 40 lay 1.04 codes from its planted offset. The search now measures both codes around the flip and keeps the one nearer half ones.
- The whole bench first took 2.3 ms of wall time per read-clock cycle, mostly loops over the regressor weights in Icarus and small numpy steps in the plant. Bit planes of the weights and per-bit vectors over the lanes brought it to about 0.75 ms, and the whole bench to about two minutes.
- The case first held the raw characterisation and rebuilt the lane with model/lane_codes.py, which broke when the model began to require a pad admittance table. The case now holds the plant's samples and tables, so only its writer depends on the model.
- An OpenSTA estimate of each module alone on the unsized, unbuffered Yosys netlist at sky130_fd_sc_hd__ss_100C_1v60 first gave 27 ns on the vote update (four chained block sums, then the dead zone and the code) against the 5 ns of clk_rd. The update now runs in registered steps with the moved codes computed ahead, and the estimate is −3.9 ns of slack for dq_vote and −8.4 ns for dq_adapt, where the load of its votes drives about a hundred flops unbuffered. Open until the flow runs.
- The whole byte, placed roughly in OpenROAD with wires estimated and wide fans buffered (`make logic-sta`, pre-layout, synthesised netlist), gave −9.0 ns of setup slack on clk_rd at ss_100C_1v60, and 19,547 cells. A maj3 stage takes about 0.9 ns there, and block sums, regressor counts, the PRBS error count, the error code and the trim measurement each ran a ripple carry of 8 to 12 bits in one cycle. Counts now take their carries a cycle late, the regressor and the error code have register steps of their own, engines that run in turn are shared (one PRBS checker, one vote engine for h1 and then the tail amplitude), and the trim search writes by slicer through one datapath that visits the lanes. The same run now gives −0.10 ns after the flow's repair_timing (aim +1 ns, not reached) and 12,880 cells (aim about 8,000, not reached).
- The first vote engine took a block's growth into the block under way a cycle too late when the block ended in the fourth word after the last one, which only four votes in every word can do. A new vote case with four votes in every word found it; the decision step now sets the size two cycles before that word.
- Icarus 13 also counts the ones of an element of a multidimensional array wrongly inside a clocked block, which left the pole between 3 and 7 on one lane in three of four full sequences. Every count is made in a combinational block into a signal of its own.
- With one vote engine serving h1 and then the amplitude, the engine's h1 and amplitude outputs swapped codes while it held a finished lane's codes, so every lane kept amplitude 32. A register records which of the two the engine holds.
- The serial trim update reads each lane's count after the acknowledge, but the counts were cleared whenever the read-clock side was idle, so every trim ran to 63. They are cleared when a request starts.
- presetn reached the pclk flops' reset pins directly and missed removal by 0.23 ns at ss_100C_1v60. Each clock has its own reset synchroniser now.
- The model's adaptation gained a refinement of dLev and h1 after the tail, blocks that also grow on a still block for the amplitude and the pole, a pole freeze after two still blocks at 512 votes and pole votes of zero below amplitude 2. The engine now runs these rules. Its shared vote engine serves h1, then the amplitude, then h1 again, and a quiet tail waits eight cycles for its last votes before the refinement starts. Around the new tt_025C_1v80 case every lane ends at h1 13 or 14, dLev 40, amplitude 9 and pole 7 or 8, inside the model's span over 32 seeds (h1 13 or 14, dLev 40, amplitude 9 or 10, pole 6 to 8). A copy without the refinement ended with h1 up to 23 and dLev down to 34.
- With the refinement the model's latest normal exit at tt_025C_1v80 is 139,982 UI (its DR-6 run), above the adaptation time-out of 131,072 UI. The time-out is now 16,384 pclk cycles (262,144 UI) a lane, and the bench's lanes end after at most 60,192 UI.
- The old stated model could not be rebuilt because its characterisation has no pad admittance table. The lane was characterised again on the present cells (`signoff sim signoff/lane.toml model --corner tt_025C_1v80`), and its realised tail no longer matched the regressor weights in the RTL (pole 8 weights 1 3 5 6 7 7 7 7 ... then, 5 6 7 6 5 4 4 3 ... now). Both cases and the weight package were written again from it.
- With the new rules and weights, `make logic-sta` gave −0.097 ns of clk_rd setup slack at ss_100C_1v60 after repair_timing (pre-layout, synthesised netlist), on paths from the register that freezes every engine through the pole engine's vote gating into its tally. The engines now count votes while frozen and hold only their decisions, which changes no output (same codes and phase times in the bench) and gives −0.030 ns and 12,851 cells.
- In the OpenROAD flow (bench flow, doc/notes/flow.md) the two-corner session gave the word clock the other corner's latency, and rd_word showed −1.77 ns of setup and −3.33 ns of hold that neither corner has. The SDC budgets rd_word on clk_rd wherever more than one corner is loaded, and the bench judges it against word_clk one corner a session.
- A setup multicycle of 0 on rd_word against the divided word clock was counted in its own 10 ns period, so OpenSTA checked the launch 5 ns early (−5.84 ns on the synthesised netlist). Counted in clk_rd cycles (-start), the check is on the falling edge that launches the word.
- With one thread, 40 % utilisation and a density of 0.60 the detailed router began with 9,337 violations and took 9.5 minutes an iteration. At 35 % and 0.50 with four threads it began with 7,903 and finished clean, and the whole bench took 22.2 minutes of wall time and 70.5 CPU minutes (run 2).
- word_clk left 1.1 ns behind rd_word at ss_100C_1v60 (hold −0.645 ns, run 2, routed with extracted parasitics), because the divider register also enabled every gearbox through a buffer tree. The port has a register of its own now, toggling beside the divider. The logic bench gave 22 cases and 0 failures after the change; it is not yet routed.
- ORFS's ABC, aiming at 5000 ps with the typical Liberty, left a ripple of five maj3 in the error code (−0.331 ns at ss_100C_1v60, run 2). It aims at 2500 ps now; that run was stopped in routing on a loaded machine, and its global-route estimate put the worst path in the pole regressor's comparison.
- The pole regressor's comparison of 2 Σ W_m b_m with Σ W_m mapped to a ripple of five maj3 and missed clk_rd by 0.35 ns at ss_100C_1v60 (run 4's global-route database, OpenSTA with placement parasitics). It now takes a register step for each half, so the pole's votes come one cycle later; the logic bench gave 22 cases and 0 failures.
- With the platform's 0.2 on every layer, global routing loaded met1 to 39 % and met3 to 9 %, and the detailed router began with 7,414 violations, 3,840 of them met1 shorts. Global routing now gets half of met1 (flow/fastroute.tcl). The router began with 6,277 and ended clean, and the bench took 17.6 minutes and 55 CPU minutes (run 5).
- The bench extracted the routed layout with the platform's nominal RC rules at both corners. It now takes the kit's max rules with ss_100C_1v60 and its min rules with ff_n40C_1v95.
- In run 5 every rd_word bit missed its window of word_clk at ss_100C_1v60 (−0.15 to −0.86 ns), because each word register also fed the marker comparison and the PRBS checker's lane selection through a buffer, while word_clk's register drove only its port. The word registers now drive only their ports, the search and the checker read a copy, and rd_word and word_clk leave on one edge of the block.
- Taking the marker comparison from the candidate instead of a register put the slip registers, the candidate's four multiplexer levels and a 16-bit comparison in one cycle (−0.93 ns at ss_100C_1v60, run 6). The comparison reads the copy again, which resets to ones so that synthesis keeps it apart from the port's register (Yosys merged a plain copy, keep attribute or not).
- With the forwarded registers alike in structure, 4 of 128 rd_word bits still missed by up to 0.052 ns at ss_100C_1v60 (run 6), from the spread of the wires between each register and its pin (a dfrtp_1 there slows by about 14 ps for each fF) and of the clock tree's arrivals. Giving the 129 forwarded registers dfrtp_4 after the tree made every bit miss, by 0.065 to 0.249 ns (run 7): dfrtp_4 takes about 1.06 ns from clock to output there, more than dfrtp_1 on these wires, and word_clk's register sat 0.33 ns earlier in the tree than the worst data register. The sizes are the flow's again.
- In run 7 a pclk input path (paddr to prdata) missed by 0.234 ns at ss_100C_1v60 with the kit's max RC, where the flow's own estimate with the platform's RC had 0.1 ns in hand. Setup is now repaired with 0.4 ns in hand.
- In run 8 the rd_word registers' clock arrivals agreed within 0.033 ns, but their clock-to-output delays spread over 0.17 ns on 5 to 25 fF of wire and the port buffers that buffer_ports chose (clkdlybuf4s15_1) over 0.15 ns on 10 to 23 fF. With dfrtp_2 and buf_4 the spread fell to 0.15 ns in all (run 9), and word_clk then led the words' centre by about 0.15 ns. The registers were made dfrtp_4, the words' port buffers buf_4, and word_clk kept its clkdlybuf4s15_1 as a delay to centre them. In the whole run of 7b3bf92 that delay overshot: every bit met setup (+0.097 ns at worst) and missed hold (−0.090 to −0.287 ns at ss_100C_1v60), with the bits spread over 0.2 ns. No single delay centres a spread that wide (attempt record, Setup slack of the routed logic at ss_100C_1v60); the pair needs a clock subtree of its own. Open.
- The error code's low half still rippled through four maj3 (−0.033 ns at ss_100C_1v60 in runs 8 and 9, with 0.4 ns of margin in the flow). It is made in three parts now, bits 1:0, 3:2 and 6:4; Yosys's SAT proof finds the new function equal to the old for every input.
- The tail phase had no limit. On the sweep lane with 40 ohm and the 6 mm stub at tt_025C_1v80 (model) the amplitude's best value lies midway between codes 4 and 5, it moved in 35 of 49 blocks of 512 votes, and the quiet count of 3 × 512 votes seldom ran out, so the training did not end in 262,144 UI and in the logic only the sequencer's time-out would have stopped it. The model's own trial adaptation that chooses the strobe codes had the same fault at tt_025C_1v80. The tail now ends after 16,384 words at the latest, in the model and in dq_adapt (a count split into low and high parts with a registered carry). The record is Training that never ends in one termination sweep case.
- On Verilator the plant started one read-clock cycle later than on Icarus, because clk_rd falls on every pclk edge and Icarus let the plant, woken on a pclk edge, still see that same-instant clk_rd edge. Every slip then came out 8 bits off and tail_limit failed. The plant now starts 1 ns before that edge.
- The vote cases recounted every vote for each new word, which grows with the square of the stream. A running count gives the same streams.
- tb_reset's `break` does not compile on Icarus 12, Debian's package and the fallback of .ci/run. A flag ends the loop.

## Offset bench

- alterparam with reset parses the netlist again, about 1 s a search step. The trim bits are DC sources that the search changes with `alter`, and each step starts from a fresh operating point, so the trim ladders are settled at the first edge. The mismatch stays the same across the steps either way.
- A majority of three decisions cost a 4 ns transient a step. Each step now stops after two decisions and goes on only where a slicer's first two differ, which saves about 30 % of a step.
- In ngspice's control language `>` redirects output even inside `let`, `compose` sums negative values, a length-1 vector can't be indexed, vectors made inside an analysis plot are lost with `destroy all`, and `delete all` also removes the `save` list. The deck compares with `gt`, builds its levels with indexed assignments, keeps its state in longer vectors made before the first analysis, and saves again after each delete.
- The summing node's differential read at each sampling edge moved ±0.3 mV from cycle to cycle, because the other phase's slicers reset at the same moment. The sweep's scale comes from two operating points instead, which the slicers, drawing no DC input current in reset, leave valid at the sampling edges.
- A sweep that started at −1 mV missed slicers whose threshold lay just below it, and the fallback search then cost about 60 CPU s a slicer. The staircase starts at −3 mV and ends with a guard level at 4 mV.
- Once the threshold DACs had their common-mode loops, dynamic gmin stepping failed at ff_n40C_1v89 and ss_n40C_1v71, and a resistor's voltage coefficient overflowed in the true gmin stepping that followed, which voids the run. A 1 Tohm shunt on every node (`rshunt`) lets dynamic gmin stepping converge. Source stepping alone failed at ff_n40C_1v89, and device bypass tripled the operating point's iterations.
- The search's first decisions after an operating point are not those of steady operation: without mismatch every search ends one code low, and the sweep then finds 1.5 to 2.5 mV left at the found code. The residual is measured at the found code, so trimmed_mv holds this error. In 20 samples at tt_025C_1v80 it left 3.0 to 4.0 mV in three of 100 slicers, inside the 12 mV limit. Open.
- One sample costs 92 to 161 CPU s on the shared machine (126 s on average over 20 samples at tt_025C_1v80) against the 20 s aimed at (R3-7), in about 14,000 Newton iterations of a 700-transistor deck. A 50 ps ceiling on the time step in place of 20 ps saved nothing, because the ceiling does not bind. Open.
- The path run read the last 200 MHz word after 24.5 ns, which was the third word with the first strobe receiver. The reworked receiver starts the divided clock 1.4 ns later, so only three clock edges fell inside the run and the word reader refused it. Each step now runs 30.5 ns.
- The post script passed over a `sweep_gain =` line with no value and accepted a sweep cut short as bracketed. It now fails on any `name =` line without one finite number, on a sweep not numbered 0 to 10, and on a missing or implausible sweep_gain.
- One transient for the whole search, with the trims stepped inside it, needs about 20 ns of quiet time a step, because the low trim bits settle slowly through the R-2R ladder (bit 0 had 56 % of its step left after 2 ns and 6 % after 5 ns), and its first decision after a quiet stretch differed from the first after an operating point by more than 1 mV. Each step keeps its fresh operating point and now reads one decision, 0.8 ns after the edge.
- A 250 ps or 50 ps ceiling on the time step moved a search decision by more than one trim step, so the 20 ps ceiling stays.
- In ngspice a triggered `stop when time > t` stays true, so `resume` stops again at once, and an `op` after a transient paused at a stop loses the run's nodes. `delete all`, the saves again and then the next stop are needed.
- A fallback search that starts at zero input with 16 mV jumps bracketed up to 1 mV away from the staircase, because the summing node reaches only about 88 % of a jump by the next sample. The fallback now searches only beyond the staircase, on the side where the slicer decided alike.

## Crossed corners

- In this PDK's corner files, as signoff loads them, process fs has the fast PMOS and the slow NMOS, and sf the reverse. A pfet_01v8_lvt at 0.45 V source-gate and 125 °C carries 43 µA at fs, 38 µA at ff and 9.6 µA at sf (plain ngspice, one device). The crossing fs_125C_1v71 is therefore a hot corner with a PMOS faster than at ff, which no locked corner has.
- The threshold DACs' common-mode loop fails at fs_125C_1v71: the references' midpoint sits 25.7 mV (h1) and 4.9 mV (error DAC) below the summing node (schematic, bench thr_dac_table). The loop's lvt input pair has its tail only 0.15 to 0.17 V above its gates, and the nfet_01v8 mirror holds its drains at 0.50 to 0.54 V, so the pair runs in triode with 62 to 98 mV across it (plain ngspice operating point of the same deck). Through the slicer the h1 threshold lies up to 2.18 steps from code × step (bench slicer_threshold). Open: the mirror needs a lower gate voltage, or the pair a higher tail.
- The preamp device with the lowest gate (pad at 0.49 VDDQ) leaves saturation when the PMOS is fast and hot: by 0.123 V at fs_125C_1v71 and 0.102 V at ff_125C_1v71_rchigh, with the secant gain 32.7 and 26.0 % below typical against DR-1's 20 % (schematic, bench sumnode_dr1). The output common mode is a fixed fraction of VDD and does not follow the PMOS threshold. Open: the output common mode must track the pair's threshold, or the gates must sit higher.
