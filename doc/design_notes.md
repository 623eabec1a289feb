# Design notes

We record here the design failures met while building the lane, each with its cause and its fix. A failure that is not fixed yet is marked open, with what is left to do. Circuit figures are schematic runs with estimated wire loads, given with the bench and corner that made them.

## Channel and driver

- Bench channel_pad first ran with a 1 ps step limit and took 16 minutes at tt_025C_1v80. With a 5 ps limit a run takes 10 to 19 s.
- The control block of channel_pad stopped at the swing ratio, because vq lived in another plot by then. Its transient and measures were not affected. The deck now reads vq from the plot of the code table.

## Front end

- The first attenuator was compensated for a 30 fF preamp gate, and with the real preamp its 800 MHz response was 6 dB down (schematic, tt_025C_1v80, bench attenuator_ac). The preamp's 300 um lvt input pair shows 0.22 to 0.30 pF at 800 MHz, depending on level and corner, and bench preamp_ac showed that an uncompensated divider drops to a ratio of about 0.22 at high frequency. The capacitance was moved to the series leg (Cs 130 fF, Cp 30 fF). The attenuator's input capacitance then rose from 55 fF to 92 to 113 fF, above its 80 fF share of the pad budget, so the ESD diodes were cut from 60 to 50 um² to hold the pad at or below 418 fF.
- After that fix a spread of ±1.3 dB at 800 MHz remains over the corners, because the MIM corner moves against the gate capacitance. A larger Cp narrowed it little and cost input capacitance. The attenuator overshoots a step by 10 % at 1 UI at ss_n40C_1v71 and undershoots by 1 % at ff_n40C_1v89 (schematic, bench attenuator_step). The model takes both from the front-end step of its own corner.
- The strobe legs use the same attenuator, loaded by the input pair of strobe_rx (about 45 fF) in place of the preamp. Their 800 MHz response is 5.4 dB above DC (schematic AC run, tt_025C_1v80). A cap_mim_m3_1 of about 230 fF from each attenuated strobe leg to vss would restore the compensation. Open, because the lane has no such capacitor and strobe_rx was characterised from ideal trapezoids.
- A 15 fF wire load on the attenuated DQ net of the lane came on top of the attenuator's own output wire and the preamp gate that the compensation was set with, and cost about 0.3 dB at 800 MHz. It was removed.
- diode_pd2nw_05v5 stopped every transient in which the pad reached vddq, with "timestep too small" (schematic, tt_025C_1v80, bench attenuator_step). The 50 um² diode alone behind 25 ohm fails the same way on a step to exactly vddq, and areas of 5 and 25 um² fail when driven 0.8 V above vddq. Its DC forward current also comes out quantised in steps of 2^-15 A.
- The same diode near zero bias made the transient very slow whenever the pad cell's inner node carried a DC load, as the attenuator does. In plain ngspice runs at tt the first 0.1 ns took 11,544 Newton iterations for 396 time points, and 220 iterations for 108 points with that diode removed. The vddq clamp is now the drain junction of a gate-shorted pfet_01v8_hvt, which is the same p+/n-well junction through the MOS model. It converges with the pad 0.8 V above vddq and leaks 1 pA at tt and 0.8 nA at ss_125C_1v71, and channel_pad completed with it at tt_025C_1v80.
- With 2 pF on vref, 1.1 % of the pad reached vref through the preamp's gate-source capacitance with an 11 ns recovery, which is a data-dependent wander of about 10 mV at the preamp input (schematic AC run of the attenuator_ac circuit, tt_025C_1v80). The decoupling is now 6 pF, which brings it to 0.43 %.
- With a base leg worth 34 LSB legs the termination step at 55 ohm was 2.17 % at ff_n40C_1v89. A base leg of 36 LSB legs keeps the steps next to the 50 ohm code at or below 1.92 % and still reaches 72 ohm at code 0 at ff_n40C_1v89 and 38 ohm at code 63 at ss_125C_1v71.
- A binary conductance DAC cannot hold a 2 % step over its whole code range while it covers 38 to 72 ohm at every corner, because its relative step is largest at code 0. The largest step is 2.78 % at code 0 at every corner (schematic, bench termination_table). The 2 % is held where calibration lands instead, on both sides of the code nearest 50 ohm.
- A single inverter per bit made VREF fall with code. The ladder now has two inverters per bit.
- The threshold DACs first had 10 kohm sources and drew 97 uA each. With 20 kohm sources they draw about 49 uA, and the DNL of the error DAC fell from 0.56 to 0.28 LSB.
- The first termination_rl searched the code from the port current, which includes the attenuator, and read −12 dB. It now reads the termination's own vddq current.

## Summing node

- The first Gm pair (W 10 um, 150 uA) ran at a gm/Id of about 4.7. The pole voltage reached the summing node at a gain of 0.26, and the full-scale h2 at pole code 15 was about 7 mV. The pair was widened to 200 um in moderate inversion with a 250 uA tail and 50 ohm of degeneration, and the DAC was raised to 122 uA, which gives 50 mV at tt_025C_1v80.
- In the first tail DAC a disabled cell split its current through two switches from one source node, and those switches bridged polep and polen. With the DAC idle the pole collapsed (τ at code 15 read 5.3 ns instead of 8.2 ns), and at partial codes τ would have followed the amplitude. Each cell now has two half sources, each with its own switch pair.
- With the preamp pair's body tied to its source, the device with the lowest gate (pad at 0.49 VDDQ) left saturation at ss_125C_1v71 with a margin of −34 mV. The body was moved to vdd.
- The first bias loop put an NMOS follower under a PMOS-input amplifier whose output cannot reach the follower's gate, so the reference sat at 0.27 V instead of 0.44 V. A PMOS pass device driven by the amplifier output replaced it. In power-down the amplifier's input pair then conducted backwards from the pulled-up output, 67 uA in all, so the load mirror now has a series switch.
- The first tail bench fed 16 copies from one dp/dn inverter pair and one bias output, and the slow edges and halved currents gave meaningless taps. Every copy now has its own bias cell and its own inverter pair, as in the lane.
- Degeneration resistors below about 120 ohm cannot be split into two res_high_po halves, because the heads alone are 59 ohm at W = 5.73 um. They are single resistors between the sources, and the Gm's 50 ohm is two 100 ohm in parallel.
- DR-4 fails at tt_025C_1v80. The largest self-tail tap is h2, −12.4 to −12.7 mV over the pole codes against an h0 of 533 mV, which is 2.32 to 2.38 % against the 2 % limit (schematic, tt_025C_1v80, bench sumnode_dr4). It is the recovery of the preamp's peaking with the divider that stands in for the attenuator, not a slow tail. Open. Less peaking (a smaller degeneration MIM) and a rerun with the real attenuator are still to be tried, and the bench was not run at the slow corners (about 12 minutes a corner).
- DR-5 fails at ss_125C_1v71. The realised h2 at the longest τ and full amplitude is 27.1 mV against the 40 mV required (schematic, ss_125C_1v71, bench sumnode_dr5). The bias current is 19 % lower there, the Gm pair has less gm when hot, and the DAC switches 41 ps later into a slower output node, which cuts the time that h2 gets. Open. About 1.5 times more tail is needed at this corner. A push-pull DAC with more current, a lower-capacitance preamp output and a bias reference free of the res corner are the candidates, and none was tried.
- The tap deck of the characterisation (32 copies) took about 8 minutes at tt_025C_1v80 with a 10 ps step, and bench sumnode_dr5 about 8 minutes at ss_125C_1v71, well above the three minutes aimed at. A single-copy version ran in 10 s for two codes but read h2 about 17 % low, because its amplitude path has one gate more and only half of each cell switches, so it was not used. The tail is now simulated at six pole codes only (see Model and lane bench).

## Slicer

- A single PMOS StrongARM with a switch tail ran the input quad at about 0.7 V of overdrive. The integration gain was near 1, the integrator nodes passed the quad's saturation limit before the latch moved, and a decision took about 600 ps at tt_025C_1v80. The double-tail split lets a current-limited tail keep the quad at a lower overdrive while the latch draws its own current.
- Output pull-ups driven straight from the decision nodes kept the previous decision at ±5 mV at tt_025C_1v80. The drains of those gates sit at the held state, so their Miller charge favours it. Equal inverters now isolate the decision nodes, and both rest low before every decision.
- A latch stage with a clocked NMOS tail and PMOS holders driven by the integrator nodes decided on the common-mode race before the integrator moved. The latch is now a StrongARM driven by the integrator nodes, with its resets on clk.
- With 0.42 um integrator resets the winning side was still at 0.3 V at the next edge at ss_125C_1v71, so the slicer kept its previous decision at 5 mV. The resets are now 1 um.
- Trim by switched current on the integrator nodes failed three times. A dummy leg on one side only left about 0.5 fF of imbalance, which is about 10 mV. Legs that shared one source node per group joined the two integrator nodes, and a floating trim node was pumped to −0.65 V by the clock, which gave more than 60 mV at code 100000. An R-2R current divider from the tail moved its own capacitance from side to side with the code, and with res_xhigh_po its DC solution converged to a false point (tail at −58 V). The unit for a 1.5 mV step is about 0.2 % of a side's current, too small for a switched device. The trim is now a small pair on the integrator nodes with static gates.
- A trim pair with one gate on a fixed divider gave +39 and −61 mV at tt_025C_1v80, because the pair's current is square law in its gate voltage. Both gates are now moved in opposite directions, which makes the trim linear.
- DR-1 is not met by the slicer. Clock to outp at 5 mV is 529 ps at ss_n40C_1v71 and 557 ps at ss_125C_1v71 on the falling decision, against 300 ps (schematic, bench slicer_timing). The integrator reaches the latch drivers' threshold about 130 ps after the edge, the latch needs about 80 ps for 5 mV, and a decision for outp = 0 also passes the NOR's series pull-up, which costs another 125 ps. Open. A set/reset output stage that pulls outp down directly, a differential pull-down latch in place of the NOR latch and driver, and a first tail node kept charged through reset are still to be tried.
- The threshold gain depends on the input common mode against the references' 0.45 V. With 0.3 V of threshold the threshold moves by 111 mV at tt_025C_1v80 and 146 mV at ss_n40C_1v71 between an input common mode of 0.40 and 0.50 V (schematic, bench slicer_threshold). Open. The thr_dac references should be centred on a replica of the preamp's output common mode rather than a fixed 0.45 V.
- The tt_025C_1v80 and ss_n40C_1v71 threshold runs used a deck in which the first slicer's clock driver output shared the clock source node, so the refp − refn = −0.55 V point was clocked by the ideal source. The deck is corrected. Open, because it was not rerun.
- A first run at ff_n40C_1v89 during design drew about 333 uA, above the 300 uA budget. Open, because slicer_timing was not run at that corner.
- The bench clock reaches 52 to 56 ps (10 to 90 %) at the slow corners through the slicer's 9 fF clock pin, a little slower than the 30 to 50 ps asked. Open.

## Select, demultiplexers and divider

- The first dfe_select_timing deck did not finish in 12 minutes, with 2000 devices, a 2 ps step limit and every node saved. It now saves only the judged vectors, allows a 10 ps step, uses seven setup replicas for each polarity and loads the outputs with the demultiplexer's input capacitance, and it runs in about 80 s.
- A serialiser on the retimed outputs, switched by a C-element on clk0 and clk180, gave d_full 980 ps after the sampling edge at tt_025C_1v80, and the flop's output inverters were overloaded (70 ps). The inverters were upsized and the serialiser now takes the selected decisions before the retime, switched by clk0. That gave 841 to 877 ps, and two-stage output buffers then brought it to 807 to 834 ps. The value in each window is the same as from the retimed decisions.
- d_full still moves 810 to 900 ps after its sampling edge over the corners, about 200 ps later than the 700 ps of the timing budget (schematic, bench dfe_select_timing). Open. The model takes the measured delay.
- d_full and d_full_b were 63 ps apart at tt_025C_1v80, because the pass gates open through the pfet on one edge and through the nfet on the other. A weak cross-coupled pair between the buffers' middle nodes brought it to 38 ps.
- clkdiv with six input inverters left only 225 ps between the sampling edge and the next d_even transition at tt_025C_1v80. With two, the demultiplexer made 3 word errors at ff_n40C_1v89 with clk180 100 ps late, because d_odd then changed about 100 ps before the capture edge. Four inverters pass both.
- Bench demux_function first took its margins at the rising edges of the local clocks. A flop's master closes when the earlier of its two clocks falls, one inverter sooner, so the bench now measures there.
- The first select used one OAI21 and an inverter for the other polarity, and at ss_n40C_1v71 the decision was valid at 453 ps with 76 ps of slack. Tristate inverters in place of the pass gates were slower (476 ps). Forces on the branch inputs put logic on the slicer path, and an AOI22 version made 65 errors while a pass-gate version was valid at 495 ps. The fix is an OAI21 and AOI21 pair fed from both flop outputs, valid at 419 ps with 110 ps of slack (schematic, ss_n40C_1v71, bench dfe_select_timing).
- DR-10 fails at ss_125C_1v71. With the fine codes at opposite ends the setup slack is −209 and −160 ps, and 21 and 29 of 40 decisions are wrong (schematic, ss_125C_1v71, deck dfe_select_dr10 run through model.ngspice.standalone). The cause lies outside the select. The slicers deliver 420 to 560 ps after the clock edge with about 30 mV of overdrive, so the selected decision comes after the retime edge, while the branch outputs are right when read 1 ns after the edge. Open. The run must be repeated when the slicer meets its 300 ps.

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

## Behavioural stand-ins

- The behavioural strobe stand-in first made its sixteen taps from ideal lossless T lines. With the XSPICE flops of the divider and demultiplexer stand-ins downstream, the transient step collapsed to about 1e-14 s and 2 ns took two minutes. The taps were remade as buffered RC stages, and the stand-in lane then ran 60 UI in 14 s.
- The behavioural termination and attenuator stand-ins wrote their B-source switch conditions inside braces, which ngspice evaluates once at parse time, so the pad read kilovolts. The braces were removed.
