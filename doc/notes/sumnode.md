# Summing node: bias, preamp, tail DAC, tail pole

The summing node is the preamp with the tail tap hung on its load resistors. The tail DAC steers a binary current into a pole network of its own (polep/polen), and a PMOS Gm pair turns the pole voltage into current in the preamp loads, so the pole network never loads outp/outn. Every current is mirrored from a 20 µA sink of the bias cell into a diode-connected PMOS inside the block. The summing node is drawn (layout/, assembled by layout/sumnode.py), and every configuration that gives it its layout key simulates the extracted netlist. Figures in the sections up to the layout sections are schematic with the estimated wire loads of their time, unless they say otherwise.

## Design

**bias.** A quarter of vdd (res_high_po divider, 18 µA) is forced across a 22.5 kΩ res_high_po by a PMOS-input amplifier driving a PMOS pass device. A copy of the pass device feeds an NMOS diode, and four long NMOS outputs (W/L 4/2) sink 20 µA each. The current is therefore vdd/4 over a res_high_po, so every res_high_po load that it drives drops a fixed fraction of vdd, which holds the preamp output common mode and the pole common mode across corners. The amplifier runs on a resistor-set current with no zero-current state, so the loop needs no separate start-up circuit (bias_dc starts it from a supply ramp). pd high opens the divider, the amplifier bias and its load mirror, pulls the pass gate to vdd and the NMOS diode to vss.

**preamp.** pfet_01v8_lvt pair (W/L 300/0.35), split tails of 0.87 mA each (pfet_01v8 330/0.5, 55× the diode), 150 Ω res_high_po between the sources with a 38×38 µm MIM across it, and 430 Ω res_high_po loads to vss. The pair's body is at vdd: the extra threshold lets the drain of the device with the lowest gate sit higher before it leaves saturation, which was the limit at ss_125C_1v71, and the tails still have 0.49 V at ss_n40C_1v71. cal high closes an NMOS/PMOS transmission gate between inp and inn. The MIM sets the peaking, and with it the undershoot at h2 that fails DR-4 (see below).

**taildac.** Six binary cells, each split in two half sources (pfet_01v8, L = 4 µm, LSB half 0.97 µA, 122 µA at code 63). When a cell is enabled both halves follow dp (to polep when dp is high). When it is disabled, half a is held on polep and half b on polen, so the pole common mode does not move with the amplitude code. Each half source reaches only one pole node at a time, so no switch pair bridges polep and polen. The switch gates come from NOR2/NAND2 gates of (amp, dp/dn) in the private subcircuit taildac_select.

**tailpole.** Each pole node has a 5×5 µm MIM (8×8 µm before the layout was extracted, see the assembly section) and an 11 kΩ res_high_po to vss, which sets the pole common mode (0.63 V at tt). A differential res_high_po string ends in a fixed segment that gives the longest τ (code 15). Codes 0 to 14 close one NMOS tap switch of the string through a 4-to-15 one-hot decoder. τ runs from 0.48 to 2.96 ns at tt in steps of 12 to 14 %, in the differential mode only. The capacitor is small because the DAC must move the pole fast enough for h2 when d_full comes 731 ps after the edge at the slow corners. The common-mode resistors then bound the longest τ at about 4.0 ns at tt (R·C), which is why the range stops near 3 ns. The Gm pair is pfet_01v8_lvt W/L 120/0.35 with 250 µA split tails and 50 Ω between the sources.

**sumnode.** Instances only: preamp on outp/outn, taildac and tailpole on polep/polen, tailpole's Gm drains on outp/outn.

## Ports

| cell | ports |
|---|---|
| bias | vdd vss pd ib_preamp ib_taildac ib_tailpole ib_strobe |
| preamp | inp inn outp outn vdd vss ibias cal |
| taildac | dp dn polep polen vdd vss amp0 amp1 amp2 amp3 amp4 amp5 ibias |
| tailpole | polep polen outp outn vdd vss pole0 pole1 pole2 pole3 ibias |
| sumnode | inp inn outp outn dp dn vdd vss cal amp0..amp5 pole0..pole3 ib_preamp ib_taildac ib_tailpole |

Sign convention: dp is the decision (d_full), dn its complement. dp high steers the DAC into polep, which raises polep, which lowers the current of the Gm device whose drain is outp. A decision of 1 therefore lowers outp − outn in later bits, so the tail cancels a positive post-cursor tail. The model's taps h_k are positive numbers in the ±1 convention: a decision of 1 lowers outp − outn by h_k at the k-th sampling edge after its own, and a 0 raises it by h_k. Pole code 0 is the shortest τ, code 15 the longest.

## Benches

| bench | what it runs |
|---|---|
| preamp_ac | sumnode with DAC idle, five slicers (clocks low), a 3.5k/1.5k compensated divider in place of the attenuator, AC from the preamp pins |
| sumnode_ac | the summing node alone for its sign-off configuration (signoff/sumnode.toml): both preamp pins driven in antiphase from 200 Ω at the attenuated VREF level, DAC idle, code 15, five slicers (clocks low). Prints gain_800m, the differential gain at 800 MHz with the sign of its low-frequency real part |
| sumnode_dr1 | the same with the pad at VDDQ and at 0.49 VDDQ: secant gain, output common mode |
| sumnode_op | the circuit of preamp_ac and sumnode_dr1 at three operating points (pad at 0.745, 1 and 0.49 VDDQ): saturation margin (\|vds\| − vdsat) of every pair and tail device of preamp and Gm, tail source-drain, preamp current, vdsat of the DAC's MSB half sources. Schematic only (`make sumnode-op`) |
| sumnode_dr4 | DAC idle, a one-bit pulse (pad 0.49 VDDQ to VDDQ, 40 ps edges), every pole code in turn. Copy a is the summing node alone, driven at the attenuated levels from 200 Ω. Copy b takes the pulse at the pad through pad_esd and the attenuator. VREF from vref_ladder, five slicers (clocks low) on each copy. Prints the largest \|h2..h40\| / h0 of each copy, read k UI after the peak |
| sumnode_dr5 | written by `python -m model.blocks.sumnode`. Three copies: a alternates its decisions, b has one decision flipped, c holds ones from that bit on (DAC and pole headroom). Every pole code in turn at full amplitude, with d_full crossing at the decision path's latest transition for the supply. Prints h2..h12 for every code, h2 at code 15 (h2_longest_mv), the largest h3/h2, then sweeps the crossing from 450 to 750 ps at code 15 |
| tailpole_tau | τ per pole code from the differential impedance at polep/polen of 16 whole summing nodes, DAC idle, preamp inputs at the attenuated VREF, 75 fF of slicer inputs on each output |
| bias_dc | output currents, supply, pd leakage, start-up from a 1 µs supply ramp and restart after pd |

The decision path's latest d_full transition (bench dfe_select_timing, worst 5 mV decision) is 731 ps after the sampling edge at ss_125C_1v71, 722 ps at ss_n40C_1v71, 559 ps at tt_025C_1v80 and 427 ps at ff_n40C_1v89. sumnode_dr5 and the model's characterisation select it by supply, so both slow corners take 731 ps. The latest transition leaves h2 the least time, which makes it the worst case for the tail range.

## Results

Every figure in this section is schematic, from `signoff sim signoff/lane.toml BENCH --corner CORNER` with the cells as they stand (preamp as committed, tailpole with the 8×8 µm MIM).

| figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| preamp gain, DC (preamp pins) | 1.63 | 1.52 | 1.83 | 1.71 | preamp_ac |
| gain at 800 MHz | 2.13 | 1.95 | 2.59 | 2.19 | preamp_ac |
| peaking at 800 MHz, dB | 2.33 | 2.20 | 3.00 | 2.14 | preamp_ac |
| secant gain, pad VDDQ to 0.49 VDDQ | 1.602 | 1.481 | 1.800 | 1.684 | sumnode_dr1 |
| gain against tt, % | 0 | −7.6 | +12.3 | +5.1 | sumnode_dr1 |
| preamp pair and tail saturation margin (min), V | 0.153 | 0.063 | 0.339 | 0.178 | sumnode_dr1 |
| Gm pair and tail saturation margin (min), V | 0.359 | 0.245 | 0.326 | 0.413 | sumnode_dr1 |
| preamp tail source-drain (min), V | 0.699 | 0.699 | 0.490 | 0.745 | sumnode_dr1 |
| output common mode over both pad levels, V | 0.473..0.477 | 0.469..0.472 | 0.418..0.423 | 0.481..0.486 | sumnode_dr1 |
| own tail, largest \|h2..h40\| / h0, % (DR-4, limit 2) | 2.62 | 3.57 | 3.69 | 1.32 | sumnode_dr4 |
| front end through the attenuator, largest \|h2..h40\| / h0, % | 3.41 | 4.48 | 6.70 | 1.32 | sumnode_dr4 |
| d_full crossing at the DAC pins, ps | 560 | 737 | 735 | 424 | sumnode_dr5 |
| h2 at full amplitude and code 15, mV (DR-5, limit 40) | 104.6 | 48.6 | 70.3 | 134.8 | sumnode_dr5 |
| h2 at full amplitude and code 0, mV | 81.9 | 43.5 | 60.7 | 86.3 | sumnode_dr5 |
| pole codes with h2 ≥ h3 | all | 0 and 1 | 0 to 6 | all | sumnode_dr5 |
| largest h3/h2 over the codes | 0.68 | 1.42 | 1.18 | 0.50 | sumnode_dr5 |
| latest crossing with h2 ≥ h3 at code 15, ps | 697 | 607 | 679 | above 750 | sumnode_dr5 |
| DAC source margin (vsd − vdsat), run of ones at code 15, V | 0.072 | 0.050 | 0.037 | 0.081 | sumnode_dr5 |
| highest polep, run of ones at code 15, V | 1.02 | 0.94 | 0.88 | 1.11 | sumnode_dr5 |
| τ at code 0 and code 15, ns | 0.48, 2.96 | 0.64, 3.89 | 0.51, 3.24 | 0.37, 2.29 | tailpole_tau |
| τ step between codes, % | 12.2 to 13.6 | 12.0 to 13.7 | 12.3 to 13.8 | 12.1 to 13.7 | tailpole_tau |
| pole common mode, V | 0.630 | 0.600 | 0.552 | 0.668 | tailpole_tau |

The saturation, source-drain and DAC source rows of this table came from sumnode_dr1 and sumnode_dr5 before those figures moved to sumnode_op (see the section on the extracted netlist below). The secant gain of sumnode_dr1 is judged against the tt figure that the bench carries as gain_typical (1.602). The bias cell is unchanged, and its bias_dc runs (`signoff sim`) gave 19.1, 15.4, 16.1 and 23.7 µA per output at tt, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89, a start-up of 1.05 to 1.40 µs from the supply ramp and 0.49 to 0.62 nA with pd high. It is vdd/4 over a res_high_po by design, so it moves with the res corner (−19 % at ss, +24 % at ff). The preamp, DAC and Gm currents follow it, and their res_high_po loads move the other way, which keeps the common modes in place.

### DR-1 (headroom at the slow corners)

DR-1 holds at both slow corners with the pad at VDDQ and at 0.49 VDDQ. Every pair and tail device of the preamp and the Gm pair is saturated, with the least margin (63 mV) on the preamp at ss_125C_1v71. The preamp tails keep at least 0.49 V across them, and the gain stays within 12.3 % of typical.

### DR-5 (tail range and timing)

DR-5 asks for at least 40 mV of realised h2 at full amplitude and the longest τ, with the DAC switching when the decision path really delivers d_full. It is met at all four corners, with the least margin at ss_125C_1v71 (48.6 mV). One amplitude code is worth 0.77 mV of h2 there and 2.1 mV at ff_n40C_1v89. The project row tail_range judges this figure on bench sumnode_range, which runs sumnode_dr5's circuit at code 15 alone (15 CPU s against about 5 minutes, the same 48.59 mV at ss_125C_1v71 and 104.61 mV at tt_025C_1v80), and a planted fault in the DAC reference (tests/faults/taildac_current.patch) brings it to 31.7 mV at ss_125C_1v71 (`signoff sim` on a patched copy of the tree).

Taps at full amplitude at ss_125C_1v71, d_full at 737 ps, in mV:

| pole code | h2 | h3 | h4 | h5 | h6 |
|---|---|---|---|---|---|
| 0 | 43.5 | 40.2 | 17.3 | 6.9 | 2.7 |
| 3 | 46.2 | 50.3 | 28.2 | 14.7 | 7.5 |
| 6 | 47.6 | 58.5 | 39.5 | 25.3 | 15.8 |
| 9 | 48.2 | 63.9 | 49.1 | 36.3 | 26.2 |
| 12 | 48.5 | 67.1 | 56.1 | 45.6 | 36.6 |
| 15 | 48.6 | 68.8 | 60.5 | 52.4 | 45.1 |

The second part of the aim, h2 at least h3 at every pole code at the slow corners, is not met. With d_full 731 ps after the edge the DAC pulse ends only just before the n+2 edge, and the output node adds its own lag, so at the longer τ the pole is still rising at h2 and peaks near h3. At code 15, h2 ≥ h3 needs d_full by 607 ps at ss_125C_1v71 and by 679 ps at ss_n40C_1v71 (crossing sweep of sumnode_dr5). The amplitude and the pole do not change this ratio, so it is left to the decision path.

The taps also alternate between even and odd k at the long codes: at tt, code 15 gives h3 = 70.8 mV and h4 = 79.0 mV. The same pattern was present with the 0.42 pF pole. The difference of the two copies depends on the level of the alternating background at each edge, which points to a nonlinearity of the DAC, pole and Gm path at large pole swings. The cause was not isolated.

### DR-4 (summing node self-tail)

DR-4 fails at tt and both slow corners: the largest tap of the summing node's own response is h2, an undershoot of 2.62 % of h0 at tt, 3.57 % at ss_125C_1v71 and 3.69 % at ss_n40C_1v71, against 2 %. It passes at ff_n40C_1v89 (1.32 %). The pole code changes it by less than 0.5 %, so the pole network stays isolated from the summing node as intended. The undershoot is the recovery of the preamp's own peaking. A smaller degeneration MIM removes it, but 22×22 µm costs 1.9 dB at 800 MHz, 30×30 µm costs 0.8 dB, and 34×34 µm keeps the peaking within 0.4 dB but still fails at ss_n40C_1v71 (−2.32 %). We kept the committed MIM. The attempts are recorded in the attempt record of the summing node self-tail.

## Model characterisation

model/blocks/sumnode.py characterise(sim) runs a static deck (operating point with a ±10 mV DC sweep for preamp_gain and tail_offset_v) and a tail deck for each of the pole codes 0, 3, 6, 9, 12 and 15, seven decks that the simulator runs side by side on its slots. Each tail deck holds copies a and b of sumnode_dr5 at full amplitude, with d_full at the decision path's latest transition for the corner's supply, and reads h2..h12 at the sampling edges. The other ten codes are interpolated, tap by tap, by a cubic spline in the pole code through the six. This works because the pole network is linear in its own node and τ rises by a near constant ratio from code to code, so every tap is a smooth function of the code. Against decks of their own at every code (tests/cases/sumnode_tail_CORNER.json, written by scripts/write_tail_case.py on the extracted netlist), the interpolated taps are within 0.21 mV (0.22 % of h2) at tt_025C_1v80, 0.23 mV (0.38 % of h2) at ss_n40C_1v71 and 0.32 mV (0.27 % of h2) at ff_n40C_1v89. tail_per_amp_code is h2/63, which assumes the binary DAC is linear. No partial-code run was made.

The tail decks run with reltol 1e-4 and a 100 ps ceiling on the time step, in place of the default reltol and a 10 ps ceiling. The tighter tolerance puts the time points where the DAC switches, and the ceiling lets the step grow between the edges. At code 5 at ss_n40C_1v71 this moved h2 by +0.17 mV and h3 by +0.02 mV against a 2.5 ps ceiling, where the 10 ps ceiling gave +0.13 and −0.09 mV, in about half the CPU. The bench sumnode_dr5 keeps its 10 ps ceiling. In the model bench (`signoff sim signoff/lane.toml model`, extracted) the seven decks took 101.5 CPU s at tt_025C_1v80, 111.7 s at ss_n40C_1v71 and 113.3 s at ff_n40C_1v89, where the 17 decks before took 540.7 s at tt_025C_1v80 and 553.3 s at ss_n40C_1v71. The attempts are recorded in the attempt record of the summing node and slicer characterisation CPU time.

## Benches on the extracted netlist (R3-9)

Once signoff/lane.toml gives sumnode its layout key, signoff simulates a flat extracted netlist of the whole summing node wherever a bench instantiates it. We checked how it names that netlist on a two-level toy cell (two instances of a pfet into a res_high_po, drawn with layout/kit.py, DRC and LVS clean, `signoff run --only drc,lvs,pex` and `signoff sim` on the toy's own configuration):

- Net names come from the LVS match. A net of an inner instance is joined with an underscore (xtaildac/src5a becomes xtaildac_src5a), and a net of sumnode's own level keeps its name. Devices are renumbered, so no @m probe survives.
- A deck probes an inner net as in the schematic, v(xsumc.xtaildac.src5a), and signoff rewrites it on an extracted run in save, let and meas alike. The flat spelling fails on the schematic.
- While LVS matches, a label in the top cell does not change a name. When it does not match (a planted layout fault), only labelled nets keep a name, and only a label written as the schematic path keeps the probe working.
- preamp, taildac and tailpole are not defined on an extracted run, so every bench instantiates sumnode, and the front-end benches load the attenuator with a whole summing node (DAC idle, decision low, pole code 15).

The benches therefore read only ports and these nets, which the top cell labels:

| label | net | read by |
|---|---|---|
| polep, polen | pole nodes | sumnode_dr5, tailpole_tau (test current and impedance) |
| xtaildac/src5a, xtaildac/src5b | drains of the DAC's MSB half sources | sumnode_dr5, sumnode_range (dac_source_vsd_min_v) |

Device operating points moved into sumnode_op, which runs on the schematic only. It is listed in signoff/lane.toml for `make sumnode-op`, and no lane row names it, so a whole run leaves it out. signoff/crossed.toml keeps the summing node as a schematic, and its rows preamp_saturation, gm_saturation and preamp_tail_headroom read sumnode_op. The DAC source margin is now two figures: dac_source_vsd_min_v from the transient (sumnode_dr5, sumnode_range) and dac_source_vdsat_v from sumnode_op at the same parked state (amplitude 0, decision low). The margin is their difference.

The figures below are schematic and come from the cells as they stood from 19:32 to 19:49 UTC: the leaves' gates drawn as sky130_fd_sc_hd cells, the Gm pair's body on vdd, the preamp MIM split in two reversed halves, and no cw_ loads in the leaves or in sumnode.

sumnode_op, `make sumnode-op` (records in build/sumnode_op/):

| figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| preamp pair and tail saturation margin (min), V | 0.153 | 0.064 | 0.339 | 0.178 |
| Gm pair and tail saturation margin (min), V | 0.406 | 0.342 | 0.255 | 0.452 |
| preamp tail source-drain (min), V | 0.699 | 0.699 | 0.490 | 0.745 |
| Gm tail source-drain (min), V | 0.636 | 0.643 | 0.444 | 0.673 |
| preamp tail current, both sides, mA | 1.747 | 1.450 | 1.388 | 2.120 |
| vdsat of the DAC's MSB half source, V | 0.426 | 0.459 | 0.362 | 0.405 |

At tt_025C_1v80 these are exactly the figures that the committed sumnode_dr1 and preamp_ac printed on the same cells, and dac_source_vsd_min_v of sumnode_range (0.504 V) less dac_source_vdsat_v gives the committed sumnode_range's dac_source_margin_v (0.078 V).

sumnode_ac, `signoff sim signoff/sumnode.toml sumnode_ac --schematic --corner C`. Row sumnode_gain asks at least 1.36 V/V on the extracted netlist, which has run only on the draft layout below.

| figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| gain_800m, V/V | 2.167 | 2.004 | 2.644 | 2.212 |
| gain at 1 MHz, V/V | 1.631 | 1.519 | 1.836 | 1.712 |
| peaking at 800 MHz, dB | 2.47 | 2.41 | 3.17 | 2.23 |
| output common mode, V | 0.474 | 0.470 | 0.420 | 0.483 |

Holding a whole summing node moved two benches' figures at tt_025C_1v80 (committed and new bench on the same cells, `signoff sim`). The Gm current now flows in the preamp loads as in the lane, which lifts the output common mode to 0.47 V. In attenuator_ac the worst flatness went from −0.54 to −0.73 dB and the ratio at 800 MHz from 0.296 to 0.293, and in attenuator_step the error 1 UI after the step went from 2.13 to 1.51 %. In tailpole_tau τ rose by 3 to 4 % (0.406 to 0.422 ns at code 0, 2.598 to 2.679 ns at code 15) with the preamp's drains and the Gm's Miller capacitance in place of a resistor and 300 fF. The other changed benches printed the same figures.

We also ran the benches on the draft build/layout/sumnode.gds written at 19:50 UTC (a copy in build/benches_sumnode/, LVS matched uniquely), through a copy of signoff/lane.toml with the layout key, `signoff sim` at tt_025C_1v80. Every changed bench ran there, and sumnode_op stopped at its first device probe as expected. The draft has been redrawn since, so these figures only show the direction:

| figure | schematic | extracted draft |
|---|---|---|
| sumnode_ac gain_800m, V/V | 2.167 | 2.062 |
| preamp_ac bandwidth at the preamp pins, GHz | 9.6 | 3.9 |
| sumnode_range h2 at code 15, mV | 121.4 | 90.1 |
| sumnode_dr5 largest h3/h2 | 0.52 | 0.75 |
| sumnode_dr4 own tail, % of h0 | 2.52 | 2.27 |
| tailpole_tau τ at code 0 and code 15, ns | 0.422, 2.679 | 0.566, 4.085 |
| tailpole_tau τ step between codes, % | 12.2 to 13.9 | 12.8 to 15.9 |
| attenuator_ac worst flatness, dB | 0.73 | 1.83 |
| attenuator_step error 1 UI after the step, % | 1.51 | −5.50 |
| termination return loss, dB | −25.16 | −25.08 |

## Design failures met

- The first Gm pair (W 10 µm, 150 µA) had gm/Id of about 4.7, so the pole voltage reached the summing node at a gain of 0.26 and the full-scale h2 at code 15 was about 7 mV. The pair was widened (moderate inversion), its tail raised to 250 µA, its degeneration cut to 50 Ω and the DAC raised to 122 µA.
- In the first DAC a disabled cell split its current through two switches from one source node, so the two switches bridged polep and polen. With the DAC idle the pole collapsed, and at partial codes τ would have depended on the amplitude. Each cell now has two half sources, each with its own switch pair.
- With the pair's body tied to its source, the device with the lowest gate (pad at 0.49 VDDQ) left saturation at ss_125C_1v71 (margin −34 mV). The body was moved to vdd.
- The first bias loop put an NMOS follower under a PMOS-input amplifier whose output cannot reach the follower's gate, so the reference sat at 0.27 V instead of 0.44 V. It was replaced by a PMOS pass device, with the amplifier output as its gate. In power-down the amplifier's input pair conducted backwards from the pulled-up output, 67 µA in all. The load mirror now has a series switch.
- The first tail bench fed 16 copies from one dp/dn inverter pair and one bias output. The slow edges and halved currents gave meaningless taps. Every copy now has its own bias cell.
- Degeneration resistors of under about 120 Ω cannot be split in two res_high_po halves because the head alone is 59 Ω at W = 5.73 µm. They are single resistors between the sources (the Gm's 50 Ω is two 100 Ω in parallel).
- sumnode_dr5 ran with d_full at 450 ps, the decision path's working target, and read 48.0 mV at ss_125C_1v71 with the 0.42 pF pole capacitor. With d_full at 731 ps, where the decision path really crosses, the same cells gave 27.4 mV (plain ngspice of the same deck, code 15). The bench and the characterisation now take the latest transition by supply, and the pole MIM went from 14.2×14.2 to 8×8 µm, which gives 48.6 mV. At 10×10 µm it was 39.8 mV (plain ngspice, ss_125C_1v71).
- A 22×22 µm degeneration MIM was tried for DR-4. It took the undershoot out (0.14 % at ss_125C_1v71) but cut the peaking at 800 MHz from 2.35 to 0.48 dB at tt, so the preamp is back at 38×38 µm.

## Not done

- No mismatch run of the preamp or the Gm pair of their own (the offset bench carries them with the slicers). The DAC's codes have one (DAC matching and antennas, below).
- Slicer kickback is not in any of these benches. The slicers sit with their clocks low, and sumnode_dr5 uses 75 fF per output in their place.
- preamp_ac and sumnode_dr1 still use a compensated divider in place of the attenuator cell. sumnode_dr4 has the attenuator in copy b.
- The even/odd pattern of the long-τ taps was not studied. The DAC's DC linearity is in DAC matching and antennas, below; h2 per amplitude code was not run dynamically.
- The model's DR-6 run was not repeated with the new pole range and tail table, so R3-2 (the adapted pole at least two codes inside its range) is not verified. The range now starts at 0.48 ns at tt, below the 1.0 ns rail on which the pole settled before, and ends at 2.96 ns.
- τ moves with the res and cap corners, from 0.37 to 2.29 ns at ff_n40C_1v89 to 0.64 to 3.89 ns at ss_125C_1v71 (tailpole_tau). The adapted pole code is expected to absorb it, which the model run above would show.
- Only the 19:50 draft of the layout has been extracted, and only at tt_025C_1v80. tailpole_tau took 30 minutes of one core there (16 extracted copies). Before the layout, the changed benches ran in plain ngspice on a flat netlist that we wrote from each run's schematic in signoff's naming, with the probes rewritten as signoff rewrites them and signoff's start-up lines (not a committed tool, build/benches_sumnode/flat/). sumnode_ac, preamp_ac, sumnode_dr1, sumnode_dr5, sumnode_range, tailpole_tau, attenuator_ac and attenuator_step printed the same figures there as on the schematic, with no ngspice error. This shows that the benches need no device name and no unlabelled net, and says nothing about the layout itself. sumnode_dr4 and the termination bench were not run that way.
- termination_rl and vref_ladder_table still load the attenuator with a preamp of their own, which the extracted run does not define. tests/test_sumnode_benches.py lists them as an expected failure.
- sumnode_op's margin arithmetic has no known-answer test on stand-in devices. It is sumnode_dr1's arithmetic moved, and gave sumnode_dr1's figures on the same cells.

## Findings in other blocks

- The preamp input is about 0.36 pF (pair W 300 µm). The attenuator's lower capacitor must be smaller by that much, or its high-frequency ratio drops to about 0.22 (preamp_ac, atten_800m with an uncompensated divider).
- cells/lane.spice ties d_full to dp and d_full_b to dn, which matches the sign convention above.
- The bias cell's ib_strobe sinks 20 µA like the others. strobe_rx needs a diode-connected PMOS at vdd on its ibias.
- h2 ≥ h3 at the slow corners needs d_full at the DAC by about 600 ps after the sampling edge at ss_125C_1v71, against 731 ps from dfe_select_timing.

## Pole network layout

layout/tailpole.py draws the cell tailpole from the kit's PCells (Magic's device generator) and sky130_fd_sc_hd cells, and `$PYTHON_EXE -m layout.tailpole` writes build/layout_tailpole/tailpole.gds. The cell is 135.9 × 60.1 µm. Every differential path is mirrored about one horizontal axis, with the p side above it.

- **Gm pair and tails.** One row on the axis inside one n-well guard ring tied to vdd. The Gm pair is twelve units of two 10 µm fingers in the order A B B A A B B A A B B A, with an all-vdd dummy at each end, so both devices share one centroid. The tails follow as A B B A (three 9.17 µm fingers a unit) with the diode beside them and a dummy at each end. Four m2 tracks run over the row (outp, gm_sp, gm_sn, outn from the top), and the A units take their gates from a polep bus above the row, the B units from a polen bus below it.
- **Degeneration.** The two halves are stacked on the axis right of the n-well. Each reaches its near source track on m2 and the far one through an m3 jumper.
- **Pole string.** Each segment is a vertical res_high_po column, segment 0 at the right and segment 15 (two series halves in a U) at the left. The polen string is the mirror image of the polep string. Junctions of even codes lie next to the switch row and odd ones at the far ends of the columns, reached on m2. The tap switches sit in one row on the axis, each in the gap before its segment, and an li loop joins their gate fingers where the sel line lands on m3. p-taps between the switches, tied to vss by an m4 strap on the axis, keep every switch within 15 µm of a tap (LU.2).
- **Common mode and MIMs.** rcmp and rcmn are each two series halves in a U right of segment 0. The MIMs sit above and below the Gm ring, each in its own p-tap ring joined to the pole ring on m1.
- **polep and polen.** One m4 line each runs from the MIM's top plate over the Gm gate drop, segment 0 and the common-mode resistor to the right edge. m4 has the least capacitance to the substrate.
- **Decoder.** One row of kit cells lies on the vss strap. The inverters and nand2 gates sit at the left and each nor2 under its switch, and every free site holds a tapvpwrvgnd_1. Sixteen m1 tracks above the row carry pole0..3 and the decoded nets, and the sel lines rise on m2 and then m3.

| Port | Layer | Place |
|---|---|---|
| outp, outn | m3 | left edge, outp upper |
| polep, polen | m3 | right edge, polep upper |
| pole0..pole3, ibias | m3 | bottom edge |
| vdd | m2 on m1 | strap along the top |
| vss | m2 on m1 | strap along the bottom |

The layout needed these changes in cells/tailpole.spice:

| Device | Was | Now | Reason |
|---|---|---|---|
| xmgmp, xmgmn | body on gm_sp, gm_sn | body on vdd | one n-well at vdd holds every PMOS, and source bodies would need a well for each device |
| xrgmdega, xrgmdegb | l = 0.48 | l = 0.52 | the generator's 5.73 µm resistor fails Magic's P+poly.1a up to l = 0.50 |
| decoder gates | pfet_01v8 and nfet_01v8 of our own sizes | the devices of inv_1, nand2_1, nor2_1 | drawn with the kit cells |
| cw_outp .. cw_polen | 5, 5, 15, 15 fF | removed | the extracted netlist carries the wiring |

The gate rewrite left the τ table unchanged to the sixth digit (tailpole_tau as committed, tt_025C_1v80, `signoff sim` before and after, schematic).

### Results

DRC, LVS and extraction come from `signoff run build/layout_tailpole/tailpole.toml --only drc,lvs,pex`. The τ rows come from the committed tailpole_tau deck (tailpole alone with the committed bias and DAC) in a configuration of our own under build/layout_tailpole/tau, `signoff sim --schematic` at tt_025C_1v80, with the cell's netlist swapped. The saturation and h2 rows come from sumnode_op and sumnode_range in build/layout_tailpole/bodycheck, `signoff sim` at ss_125C_1v71, with the preamp and DAC as they stood in the tree at the time.

| Item | Figure | Source |
|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors | layout |
| LVS against cells/tailpole.spice | match | layout |
| Wiring capacitance of outp, outn | 27.4, 27.4 fF (estimate 5) | extracted, every Magic capacitance on the net |
| Wiring capacitance of polep, polen | 36.7, 37.5 fF (estimate 15) | extracted |
| τ at codes 0 and 15, committed schematic | 0.479, 2.961 ns | schematic |
| Same, schematic as now | 0.421, 2.670 ns | schematic |
| Same, extracted cell | 0.495, 3.660 ns | extracted |
| Pole common mode, schematic and extracted | 0.630, 0.660 V | both |
| Gm saturation margin, body on vdd (on source) | 0.342 V (0.225 V) | schematic |
| Gm tail source-drain voltage, body on vdd (on source) | 0.643 V (0.745 V) | schematic |
| h2 at code 15, schematic as now, body on source, extracted cell | 55.8, 49.5, 47.7 mV (at least 40) | schematic, extracted tailpole |

Most of outp's capacitance is to gm_sp (16.6 fF), where drain and source strips of the Gm fingers run side by side for 10 µm. Most of polep's is to vss (20.4 fF), of which the fringe of the 115 µm m4 line from the MIM to the right edge is about 9 fF by Magic's coefficients. polep also sees 5.6 fF to vdd and 4.8 fF to outp. The two halves agree within 0.8 fF. The extracted τ is longer than the schematic's by 17 % at code 0 and 37 % at code 15. At code 15 the string's own tap nodes add 2.5 to 7.4 fF each of wiring, 136 fF over the 30 nodes, and each U adds a pair of resistor heads (r15 8.07 to 8.39 kΩ, and the common-mode resistors lift the pole common mode by 30 mV).

### Failures met

- The Gm pair's bodies were on their sources in the schematic, which one vdd well cannot match. Moving them to vdd raised the Gm saturation margin from 0.225 to 0.342 V at ss_125C_1v71 and shortened τ by 6 to 8 %.
- The degeneration resistor of l = 0.48 µm draws a body of 0.34 µm between its heads, under Magic's 0.35 µm. l = 0.52 µm is the shortest that passes, 2 % more resistance.
- The m1 and m2 straps were drawn without vias between them, so the decoder row's VGND reached vss only through the substrate. signoff's LVS found it, and cut arrays now join the straps.
- Standard cells placed at any x left gaps narrower than the hvtp, nsdm and li spacing. The cells are now on the 0.46 µm site grid with a tap cell in every free site, and each sel line jogs on m3 to its switch.
- The switches lay about 20 µm from the pole ring's taps, against 15 µm in LU.2. The p-taps on the axis fixed it.
- kit.via grows a small box in 1 nm steps, off the 5 nm grid. The module grows every via box to its legal size on the grid before calling it.

### Not done

- The lane and the summing-node benches were not run on the extracted cell, except the τ and h2 rows above.
- No dummy lines mirror the sel lines over the polep string, so polen sees 1.7 fF to the static decoder nets that polep does not.
- Antenna rules: see DAC matching and antennas, below (0 violations).

## Preamp layout

The preamp is drawn by layout/preamp.py from the kit's PCells, and `$PYTHON_EXE -m layout.preamp` writes it to build/layout_preamp/preamp.gds. The cell is 102.0 × 63.4 µm. From the bottom up it holds the vss strap, the degeneration MIM, the loads with rdeg, the input pair and the tail sources, with the vdd strap along the top. Every matched group is mirrored about one vertical axis 55 µm from the left edge, and the calibration short sits at the left edge between the inputs.

- **Input pair.** Each device is four units of 15 fingers (W 5 µm, l 0.35 µm) in one row, ordered ABBAABBA (A is xminp), which puts both centroids on the axis. A two-finger dummy tied to vdd closes each end, and one n-tap ring on vdd encloses the row. Four m2 bars run over the fingers in the order outp, sp, sn, outn. Each output bar lies beside the source bar that moves in phase with it, so their coupling is not multiplied as a Miller capacitance would be. xminp reaches the inp bus above the row through its top gate contacts and xminn the inn bus below through its bottom contacts, which keeps the two input buses from crossing.
- **Tail sources.** Each tail is four units of 9 fingers (W 9.165 µm, l 0.5 µm), ABBA on each side of the reference diode, which sits on the axis at the common centroid. Two-finger dummies close the row inside its own n-tap ring. m2 bars carry sp, vdd and sn over the fingers. sp drops to the pair on two m3 straps left of the axis and sn on the mirrored straps to the right.
- **Loads and rdeg.** rloadp, rdeg and rloadn lie in one p-tap ring with a dummy resistor at each end. rdeg is turned across the axis, so sp and sn reach its two heads over straps of equal length, and each load sits straight below the pair bar it serves.
- **MIM.** The 38 × 38 µm capacitor is four 19 × 19 µm units. Two have their top plate on sp and two on sn, placed P N N P about the axis, to give both source nodes the same bottom-plate load (9.1 fF to substrate per unit, against 2.0 fF on the top plate, Magic on a bare unit). The units hang from two bars above them, sn on m3 and sp on m4, 1.4 µm clear of the capm.
- **Calibration short.** The PMOS switch and the inverter's PMOS sit in their own n-tap ring left of the pair, and the two NMOS straight below in a p-tap ring. inp and inn run down to both switches as two straight m2 lines, and cal comes down from the top edge on m3.
- **Supplies.** The three n-tap rings share one n-well and are joined in li. The tail ring is tied to the vdd strap along its top, the tail sources reach the strap on four m3 straps, and the calibration ring has its own m3 riser. The resistor ring and the load ends drop to the vss strap on m1 between the MIM units.

The layout changed the schematic (cells/preamp.spice) in two places. The cw_ estimates are gone, and xcdeg is now xcdegp (sp to sn) and xcdegn (sn to sp), each w = 19, l = 19, m = 2, because LVS compares a MIM's plates in order and the reversed halves must be instances of their own. The area stays 1444 µm², and the perimeter term adds about 29 fF (1 %) to the 2.9 pF. The schematic figures in the sections above were made with the cw_ loads.

| port | edge | layer | pad, x and y in µm |
|---|---|---|---|
| inp | left | m2 | 0 to 1.2, 47.67 to 48.57 |
| inn | left | m2 | 0 to 1.2, 40.67 to 41.57 |
| outp | right | m2 | 101 to 102, 45.97 to 46.87 |
| outn | right | m2 | 101 to 102, 42.37 to 43.27 |
| ibias | top | m3 | 54.5 to 55.5, 62.39 to 63.39 |
| cal | top | m3 | 2.8 to 3.6, 62.39 to 63.39 |
| vdd | top strap, m1 and m2 | m2 | 100 to 102, 61.99 to 63.39 |
| vss | bottom strap, m1 and m2 | m2 | 100 to 102, 0 to 1.4 |

The outputs leave at the height of the pair row, about 70 % of the cell's height rather than its middle, because moving them down would lengthen outp and outn.

### Results

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run build/layout_preamp/preamp.toml --only drc,lvs,pex` |
| LVS against cells/preamp.spice | 14 devices and 8 ports match uniquely | same run |
| area | 6465.8 µm² | same run |
| wiring capacitance, all nets | 953.9 fF | same run, pex (capacitance only) |

Wiring capacitance of the summing-node nets, summed over every capacitor on the net in the extracted netlist:

| net | extracted, fF | schematic estimate, fF | largest parts, fF |
|---|---|---|---|
| outp | 85.1 | 15 | sn 43.1, sp 15.1, inn 11.4, outn 6.6, vdd 5.1 |
| outn | 84.1 | 15 | sp 41.6, sn 14.7, inp 11.3, outp 6.6, vdd 4.9 |
| sp | 361.8 | 5 | sn 173.0, vdd 72.1, outn 41.6, vss 27.6, ibias 20.4 |
| sn | 357.5 | 5 | sp 173.0, vdd 67.3, outp 43.1, vss 29.1, ibias 18.1 |

The two halves agree within 1.2 %. Most of the excess lies inside the devices, which the estimates left out. Magic gives 8.6 fF between the source and drain stripes of one bare 15-finger pair unit, about 34 fF of each output's coupling to the other device's source. It gives 32.4 fF between the plates of one bare 19 × 19 µm MIM unit, about 130 fF of the sp–sn figure, in parallel with the 2.9 pF.

To see what the extra load does, we swapped the extracted preamp into the decks that `signoff sim signoff/lane.toml preamp_ac` wrote at each corner and ran both versions in plain ngspice with the project's .spiceinit. The rest of the deck is schematic, and the schematic preamp has no cw_ loads.

Each cell gives schematic / extracted.

| corner | DC gain | gain at 800 MHz | peaking at 800 MHz, dB | −3 dB, GHz |
|---|---|---|---|---|
| tt_025C_1v80 | 1.633 / 1.633 | 2.160 / 2.102 | 2.43 / 2.19 | 8.43 / 4.33 |
| ss_125C_1v71 | 1.520 / 1.522 | 1.994 / 1.900 | 2.36 / 1.93 | 6.46 / 3.34 |
| ss_n40C_1v71 | 1.836 / 1.838 | 2.631 / 2.529 | 3.13 / 2.77 | 6.47 / 3.85 |
| ff_n40C_1v89 | 1.715 / 1.712 | 2.210 / 2.188 | 2.20 / 2.13 | 11.67 / 5.66 |

The DC gain does not move. The output capacitance halves the bandwidth at the preamp pins and takes 0.07 to 0.43 dB off the peaking at 800 MHz, most at ss_125C_1v71.

The same swap in the deck that `signoff sim signoff/lane.toml sumnode_dr4 --corner ss_n40C_1v71` wrote, run in plain ngspice at pole code 15 only, gave an own tail (h2) of 3.78 % of h0 with h0 = 564 mV. The schematic run of that bench gave 3.65 % and 589 mV at code 15, and 3.65 % is also its largest over all codes. DR-4 stays unmet with the layout.

### Failures met

- The gate contacts left open on one side of each pair and tail unit were single 0.31 × 0.23 µm m1 pads, under the 0.083 µm² minimum area. Each unit's far contacts are now joined in a strip, which also feeds the gate from both ends.
- The nsdm of the pair ring and the tail ring were 0.35 µm apart against 0.38 µm. The tail row moved up 0.2 µm.
- The MIM bars were first 1.0 µm from the capm, and Magic asks for 1.34 µm to unrelated m3 (capm.11). They moved up 0.4 µm.
- The taps on rdeg's heads, placed at the heads' centres, fell off the 5 nm grid. They are rounded to 10 nm.

### Not done

- No extraction with wire resistance, and no DRC density check. The antenna check is in DAC matching and antennas, below.
- sumnode_dr1, sumnode_dr5 and the mismatch of the drawn pair were not run on the extracted preamp. The DR-4 figure above is one corner and one pole code.
- sp and sn carry no labels, so a bench on the extracted summing node cannot probe them (R3-9).

## Tail DAC layout

layout/taildac.py draws the cell taildac from the kit's PCells (Magic's device generator) and sky130_fd_sc_hd cells, and `$PYTHON_EXE -m layout.taildac` writes build/layout_taildac/taildac.gds. The cell is 98.6 × 46.0 µm. From the bottom up it holds the vss strap, an input channel, the row of select gates, the steering switches, the pole lines, the source buses and the unit array with the reference, with the vdd strap along the top.

- **Unit array.** Every current source is made of one unit, pfet_01v8 w = 0.42 µm, l = 4 µm, at a pitch of 5.0 × 1.7 µm. The 126 units of the twelve half sources fill 14 columns × 9 rows, and a ring of dummies with every terminal on vdd closes the array (16 × 11 units). Units are placed in pairs that are point-symmetric about the array centre, so every half source has its centroid there. The LSB halves take the two centre units, bit 5 the central columns, and each lower bit the next columns out, with a and b alternating within a bit.
- **Drains and gates.** A drain reaches its net's m2 track on a short m1 jog across its own gate. Each column carries one track per net (at most six), and the tracks drop to thirteen m3 buses (src0a to src5b and ibias) under the array. The gate contacts of a row form two m1 bars along it, and the rows are joined on a single m2 track in the last column.
- **Reference.** xmref is 21 of the same units, three columns of seven beside the array with dummies above and below, each drain tied to its own gate. ibias leaves it on m3 straight down to the bottom edge.
- **Switches.** Each steering switch stands over the kit cell that drives its gate, so every gate net is one m2 riser of about 4 µm. The switch sources rise on m4 to their buses, over the pole lines. Every drain riser runs up to the polep line, so both pole nodes carry twelve risers of the same length.
- **polep and polen.** Two m3 lines of the minimum width (0.3 µm) run from the left edge over the switch row, with a vdd line between them. dp and dn are drawn at the same width, 0.5 µm from their neighbours.
- **Select gates.** One row of kit cells holds, for each bit, a tapvpwrvgnd_1, nor2_1 (gate_pa), nand2_1 (gate_na), inv_1, nor2_1 (gate_nb) and nand2_1 (gate_pb), and a tap cell closes the row. A p-tap ring on vss encloses it. The inputs come in from the bottom edge on m3 into a channel under the row (amp and amp_b of each bit, dp, a vss line, dn) and rise to the pins on m2. The channel lies under the row so that no gate output crosses dp or dn.
- **Wells and supplies.** One n-well with an n-tap ring on vdd holds the switches, lines, buses, array and reference. An n-tap row between the buses and the array keeps every unit within 15 µm of a tap (Magic's LU.3). VGND and the p-tap ring reach the vss strap on m1 at every tap cell, and VPWR reaches the n-tap ring on m2.

| port | edge | layer | pad, x and y in µm |
|---|---|---|---|
| polep | left | m3 | 0 to 0.6, 15.2 to 15.8 |
| polen | left | m3 | 0 to 0.6, 13.8 to 14.4 |
| dp | bottom | m3 | 1.7 to 2.3, 0 to 0.6 |
| amp0 .. amp5 | bottom | m3 | 5.61 to 6.21, then every 7.36 µm, 0 to 0.6 |
| dn | bottom | m3 | 47.12 to 47.72, 0 to 0.6 |
| ibias | bottom | m3 | 88.9 to 89.5, 0 to 0.6 |
| vdd | top strap, m1 and m2 | m2 | 0 to 98.6, 44.96 to 46.0 |
| vss | bottom strap, m1 and m2 | m2 | 0 to 98.6, 0 to 1.0 |

The layout changed cells/taildac.spice as follows:

| device | was | now | reason |
|---|---|---|---|
| taildac_select, taildac_nor2, taildac_nand2 | pfet_01v8 and nfet_01v8 of our own sizes | the devices of inv_1, nor2_1 and nand2_1 (pfet_01v8_hvt w = 1, nfet_01v8 w = 0.65, l = 0.15, the kit's series order), junction areas from Magic's extraction of the kit's cell layouts | drawn with the kit cells |
| xmsrc1a .. xmsrc5b | one device of 2^k × 0.42 µm | w = 0.42, m = 2^k | drawn as units, and the kit's model gives a 0.42 µm device more current per µm than a wide one |
| xmref | w = 8.66, nf = 2 | w = 0.42, m = 21 | the same units as the sources, so the mirror ratio holds. 21 units give a nominal 0.95 µA a unit against 0.97 µA before (120 µA at full code) |
| cw_polep, cw_polen, cw_dp, cw_dn | 10, 10, 15, 15 fF | removed | the extracted netlist carries the wiring |

With the units drawn against the old two-finger reference, h2 at code 15 rose from 55.3 to 67.2 mV and the DAC sources' vsd in a run of ones fell from 0.497 to 0.370 V (sumnode_range, ss_125C_1v71, schematic). That is why the reference was rebuilt.

### Timing of the kit gates

All figures in this table are schematic with the cw_ estimates, from `signoff sim` at ss_125C_1v71 in configurations of our own under build/layout_taildac (copies of signoff/lane.toml with only the taildac netlist swapped). The runs of one table were made on the same working tree, with the other cells of the summing node as others had left them.

| figure | committed gates | kit cells _1 | kit cells _1, unit sources and reference | bench |
|---|---|---|---|---|
| h2 at full amplitude and code 15, mV (at least 40) | 57.58 | 55.32 | 53.14 | sumnode_range |
| same, mV | 57.55 | 55.29 | 53.14 | sumnode_dr5 |
| h2 at code 0, mV | 50.80 | 48.92 | 47.12 | sumnode_dr5 |
| h3 at code 15, mV | 72.83 | 73.95 | 72.12 | sumnode_dr5 |
| pole codes with h2 ≥ h3 | 0 to 3 | 0 to 2 | 0 to 2 | sumnode_dr5 |
| largest h3/h2 over the codes | 1.266 | 1.338 | 1.357 | sumnode_dr5 |
| latest crossing with h2 ≥ h3 at code 15, ps | 650.5 | 632.4 | 626.7 | sumnode_dr5 |
| d_full crossing at the DAC pins, ps | 736.9 | 735.1 | 735.1 | sumnode_dr5 |

The kit cells cost 2.3 mV of h2 (4 %). The _2 cells did not win it back. With nor2_2 and nand2_2 for every gate in the dp/dn path h2 was 53.93 mV, and with nor2_2 and nand2_1 it was 54.77 mV (sumnode_range, same tree). Their larger inputs load dp and dn more than their drive gains. We kept the _1 cells.

### Results

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run build/layout_taildac/taildac.toml --only drc,lvs,pex` |
| LVS against cells/taildac.spice | 145 devices and 13 ports match | same run |
| area | 4535.6 µm² (98.6 × 46.0 µm) | same run |
| wiring capacitance, all nets | 968.7 fF | same run, pex (capacitance only) |

Wiring capacitance of the DAC's outside nets, summed over every capacitor on the net in the extracted netlist:

| net | extracted, fF | schematic estimate, fF | largest parts, fF |
|---|---|---|---|
| polep | 16.62 | 10 | vdd 7.33, polen 2.22, src0a 1.61 |
| polen | 16.67 | 10 | vdd 7.57, polep 2.22, vss 0.60 |
| dp | 23.73 | 15 | vss 10.24, amp_b of each bit 1.17 to 1.18, vdd 1.18 |
| dn | 20.29 | 15 | vss 10.21, vdd 1.50, amp_b of each bit 0.79 to 0.80 |

The pole lines run 46 µm to the left edge. The two poles agree within 0.1 fF, but polep alone sees src0a, the lowest source bus. Each switch gate net carries 1.63 to 1.75 fF, and the source buses 12.5 fF (src0a) to 42.8 fF (src5a). The source buses hold 69.7 fF to ibias in all. dp is heavier than dn because its channel track lies lower and its risers are longer.

h2 at full amplitude and code 15 in mV (at least 40), with the extracted DAC and the other cells schematic, against the schematic as now and the committed DAC (sumnode_range, `signoff sim`, on one working tree):

| corner | committed DAC | schematic as now, with the cw_ estimates | extracted DAC | DAC sources' vsd in a run of ones, V (same three) |
|---|---|---|---|---|
| tt_025C_1v80 | 121.97 | 117.88 | 108.51 | 0.488, 0.505, 0.516 |
| ss_125C_1v71 | 59.61 | 55.08 | 47.45 | 0.496, 0.518, 0.531 |
| ss_n40C_1v71 | 82.81 | 79.11 | 65.76 | 0.378, 0.374, 0.376 |
| ff_n40C_1v89 | 141.50 | 140.73 | 139.35 | 0.489, 0.508, 0.519 |

The schematic as it now stands in cells/taildac.spice, without the cw_ lines, gives 57.82 mV at ss_125C_1v71, which is what the lane simulates until the extracted netlist replaces it.

sumnode_dr5 at ss_125C_1v71 on the same tree (`signoff sim`, other cells schematic):

| figure | schematic as now, with the cw_ estimates | extracted DAC |
|---|---|---|
| h2 at code 15, mV | 55.08 | 47.45 |
| h2 and h3 at code 0, mV | 48.65, 40.06 | 43.26, 42.99 |
| pole codes with h2 ≥ h3 | 0 to 3 | 0 |
| largest h3/h2 over the codes | 1.323 | 1.517 |
| latest crossing with h2 ≥ h3 at code 15, ps | 636.1 | 603.4 |
| d_full crossing at the DAC pins, ps | 735.1 | 739.4 |

The extra load on dp and dn delays the crossing at the DAC pins by 4 ps.

To see which wiring costs the most, we kept one class of the extracted capacitors at a time (sumnode_range, ss_125C_1v71, same tree). With none of them h2 is 57.82 mV, and with all of them 47.45 mV.

| capacitors kept | h2, mV |
|---|---|
| none | 57.82 |
| on polep and polen | 52.90 |
| on the gate row's inner nets and the switch gates | 52.81 |
| on dp and dn | 55.23 |
| on the source buses | 55.91 |
| on ibias | 57.13 |
| all | 47.45 |

The pole lines and the switch gates matter most. The switch gates are driven by the kit cells' hvt pull-ups, so 1.7 fF on each gate net delays the switching visibly.

### Failures met

- The unit sources upset the mirror ratio against the wide reference, because the kit's model gives the narrow unit more current per µm. h2 rose from 55.3 to 67.2 mV and the sources' vsd fell from 0.497 to 0.370 V (schematic, sumnode_range, ss_125C_1v71). The reference is now 21 of the same units.
- m1 filled between the unit rows made one ibias plane, but it lay under every drain track and put 120 fF between the source buses and ibias. Removing it brought this to 70 fF and h2 up by only 0.4 mV (extracted, ss_125C_1v71).
- With the input channel above the gate row, every switch gate crossed dp and dn, and the gate nets carried 2.5 fF each. The channel moved under the row and the gate nets fell to 1.7 fF. h2 rose from 42.8 to 45.3 mV (extracted, ss_125C_1v71), though the pole network's schematic also changed between the two runs.
- vdd lines above and below the pole pair added 3 fF to each pole and cost 1.0 mV of h2. Only the line between the two poles stays.
- dp and dn ran side by side with 4.8 fF between them, which counts twice because they always move apart. A vss line now runs between them.
- The m1 and m2 straps had no vias between them, so LVS found the n-tap ring, VPWR and VGND apart from vdd and vss.
- The tap rings' sides met with their li and m1 0.12 µm apart at the corners (li.3, m1.2). The vertical sides now run the full height.
- The units' own p+ implants lay 0.37 µm apart across each column gap (psdm.1, 0.38 µm). One psdm rectangle covers the array.
- The middle rows of the array lay more than 15 µm from the ring's taps (LU.3), so an n-tap row was added under the array.
- The switch PCell's gate contact is 0.29 × 0.23 µm of m1, under the 0.083 µm² minimum area, so both contacts are extended.
- kit.via grew the shield contacts off the 5 nm grid. The module draws its cuts and pads at their exact sizes.

### Not done

- The lane was not run with the extracted DAC. sumnode_dr5 ran with it at ss_125C_1v71 only, sumnode_range at four corners.
- No extraction with wire resistance. The unit array's mismatch and the antenna check are in DAC matching and antennas, below.
- The source buses couple 69.7 fF into ibias. The effect on h2 is small (above), but the glitch on ibias itself was not measured.

## Assembly

layout/sumnode.py places the preamp, the pole network and the tail DAC left to right in signal order, 12 µm apart, and wires them in the two channels. outp/outn and polep/polen run on m3 out of each block and jog across the channel on m4, the upper net of each pair nearer the right block, so the two halves of a pair cross on different layers and see the same wiring. Supply buses of 6 µm on m3 run above and below the row, and each block's straps reach them on their own layer, with the cuts on the bus only. Every port is labelled on its pad in the top cell, and the inner nets that benches probe carry their schematic paths as labels (polep, polen, xtaildac/src5a, xtaildac/src5b). `make layout` writes build/layout/sumnode.gds, and `make layout-png` also draws doc/figures/sumnode_layout.png.

signoff/sumnode.toml signs the drawn node off on its own: DRC (the kit's KLayout deck and Magic's full rules), LVS, C-only extraction and row sumnode_gain on bench sumnode_ac, with the planted fault sumnode_jog_via (the channel jog's second via asked from m3 to m3, so outp, outn, polep and polen open) caught by LVS. The bench's five slicers and its bias cell are their schematics, included by the deck itself because they are not drawn, and signoff notes their 102 devices as in no layout.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| sumnode_gain, gain at 800 MHz (at least 1.36 V/V) | 2.054 | 1.853 | 2.460 | 2.140 | `signoff run signoff/sumnode.toml`, extracted, SIGNOFF PASS |
| Same, schematic without wire estimates | 2.167 | 2.004 | 2.644 | 2.212 | `signoff sim signoff/sumnode.toml sumnode_ac --schematic` |
| tail_range, h2 at code 15 and full amplitude (at least 40 mV) | 107.5 | 45.9 | 64.4 | 142.6 | `signoff sim signoff/lane.toml sumnode_range`, extracted |

The cell is 360.5 × 83.4 µm (30,064 µm²) and its extraction carries 2,722 fF of wiring capacitance in all (signoff's figures CELL.area_um2 and CELL.wiring_fF).

What the layout changed, against the schematic with its estimated wire loads:

- The outputs carry 85 fF (preamp) and 27 fF (pole network) of wiring each against 15 and 5 fF estimated. The gain at 800 MHz falls by 3 to 8 % and the preamp's bandwidth roughly halves, while the DC gain holds.
- The pole nodes carry about 55 fF of wiring each against 35 fF estimated, and the string's tap nodes 136 fF in all, so τ grew by 17 % at code 0 and 37 % at code 15 with the 8×8 µm MIM (tailpole_tau, tt_025C_1v80, tailpole extracted alone), and h2 at code 15 fell to 35.9 mV at ss_125C_1v71 with all three blocks extracted. The MIM went to 5×5 µm, which restored 45.9 mV there.
- Against the schematic as it now stands, with no wire estimates: h0 at ss_n40C_1v71 falls from 589.7 to 553.5 mV and peaks about 100 ps later, the summing node's own h2 falls from 4.16 to 3.77 % of h0 (sumnode_dr4), h2 at code 15 at ss_125C_1v71 falls from 75.4 to 45.9 mV (sumnode_range), and τ at tt_025C_1v80 goes from 0.30 to 2.05 ns to 0.43 to 3.40 ns, with steps of 13.2 to 16.8 % against the pole code's 15 % (tailpole_tau). All four are `signoff sim` runs, `--schematic` against extracted.
- The kit's gate cells in the DAC's select logic and the pole decoder, the unit reference of the DAC (21 units) and the Gm pair's body at vdd are schematic changes that the drawing asked for (the sections above).

## DAC matching and antennas

The sign-sign adaptation moves the tail amplitude, h1 and dLev one code at a time, so each of these DACs must stay monotonic under the kit's mismatch with its step near nominal. Two fixed-seed benches step every code in one ngspice run, and benches/blocks/dac_mismatch.py turns the levels they echo into the figures below. Each run also repeats the end codes with the kit's mismatch_factor set to zero. The kit keeps its mismatch draws across `reset`, so this gives the same corner's mismatch-free full scale inside the sample's own run.

| bench | circuit | codes |
|---|---|---|
| dac_mismatch_tail | the summing node (extracted, as in every lane bench) with its bias cell, preamp pins at the attenuated VREF, pole code 15, the decision static through the decision path's source resistance | a DC sweep steps the amplitude code 0 to 63 once with the decision high and once low. The amplitude is half the difference of v(polep) − v(polen) between the two decisions, which drops the offset that the parked half sources leave. The same difference at sum_p − sum_n gives the transfer through the Gm pair |
| dac_mismatch_thr | both threshold DACs as in the lane (h1 with step 2.4 mV on six bits, the error DAC with 4 mV on seven), sensing a 0.45 V summing-node common mode behind the preamp's load resistors, each output loaded with its slicers' gate and wire capacitance | one operating point per code, 0 to 127 on the error DAC and 0 to 63 on h1 (the shared low bits) |

| figure (per DAC) | meaning |
|---|---|
| `_dnl_lsb`, `_dnl_code` | largest \|DNL\| against the end-point LSB, and the code whose step it is |
| `_monotonic`, `_reversal_code` | 1 when every step goes the way of the nominal full scale, else 0 and the first code that does not |
| `_fullscale_mv`, `_fullscale_nominal_mv`, `_fullscale_dev_pct` | the sample's full scale (signed against the nominal direction), the mismatch-free one and their relative difference |
| `_zero_mv` | the output at code 0 |

tests/test_dac_mismatch.py checks the arithmetic on known transfers (one doubled step, half full scale, a reversed transfer, a falling step at codes 1, 17, 31, 32 and 63, the worst picked in either order) and the refusals of a missing code, pass, decision or end marker, a repeated or stray code and a garbled line.

### Results

Every figure comes from `signoff sim signoff/lane.toml BENCH --corner CORNER --samples 20 -j 2` (seeds 1 to 20), with the summing node extracted and the threshold DACs schematic. The records are doc/review/dac_mismatch_tail.mismatch.CORNER.txt and doc/review/dac_mismatch_thr.mismatch.CORNER.txt, and `make dac-mismatch` writes them again. The levels are DC, so the pole sits at the level that a long run of one decision reaches.

Tail DAC, 20 samples each:

| figure | tt_025C_1v80 | ss_n40C_1v71 |
|---|---|---|
| monotonic at the pole | 20 of 20 | 20 of 20 |
| largest \|DNL\| at the pole, LSB (code) | 0.32 (32) | 0.69 (32) |
| median of the samples' largest \|DNL\|, LSB | 0.17 | 0.44 |
| same without mismatch, LSB (code) | 0.165 (32) | 0.444 (32) |
| smallest step, LSB | 0.68 | 0.31 |
| LSB at the pole, mV | 13.99 to 15.14 | 12.70 to 13.82 |
| full scale at the pole, mV (mismatch-free) | 881.6 to 954.1 (926.9) | 800.0 to 870.5 (843.8) |
| full-scale deviation, σ and worst, % | 2.49, 4.89 | 2.78, 5.19 |
| monotonic at the summing-node output | 20 of 20 | 20 of 20 |
| smallest step there, LSB of the output | 0.026 | 0.025 |
| output full scale, mV (mismatch-free) | 157.6 to 187.4 (174.0) | 143.3 to 176.1 (161.9) |
| CPU for 20 samples | 2,092 s | 2,863 s |

The mismatch-free rows come from the same bench without samples (`signoff sim`, one run at each corner).

Threshold DACs, 20 samples each:

| figure | tt_025C_1v80 | ss_n40C_1v71 |
|---|---|---|
| h1 monotonic | 20 of 20 | 20 of 20 |
| h1 largest \|DNL\|, LSB (code) | 0.18 (32) | 0.18 (32) |
| h1 smallest step, LSB | 0.82 | 0.82 |
| h1 full-scale deviation, worst, % | 0.21 | 0.21 |
| h1 output at code 0, mV | −0.29 to 0.61 | −0.25 to 0.57 |
| error DAC monotonic | 20 of 20 | 20 of 20 |
| error DAC largest \|DNL\|, LSB (code) | 0.41 (64) | 0.41 (64) |
| error DAC smallest step, LSB | 0.59 | 0.59 |
| error DAC full-scale deviation, worst, % | 0.21 | 0.21 |
| error DAC output at code 0, mV | −0.28 to 0.85 | −0.22 to 0.81 |
| CPU for 20 samples | 174 s | 186 s |

Every DAC was monotonic in all 40 samples. The threshold DACs' DNL is mostly their own R-2R ladder against the bit drivers' resistance (0.13 and 0.28 LSB without mismatch in bench thr_dac_table), and mismatch moves their full scale by at most 0.21 %. Their code-0 outputs, up to 0.85 mV, add to the slicer offset that the trim removes with the thresholds at zero.

The tail DAC's full scale moves by σ 2.5 to 2.8 % at the pole. The bias cell, the 21-unit reference and the pole resistors all take part, and their shares were not separated. The adapted codes absorb it. Its DNL sits at the MSB transition and is mostly systematic. With the decision held, the pole node that takes the current rises by up to 0.93 V above the other, and the sources feeding it lose headroom. This points to the sources' output resistance compressing the upper codes. At ss_n40C_1v71, where the sources' margin in a run of ones is least, this alone gives 0.44 LSB, and the worst sample leaves a step of 0.31 LSB between codes 31 and 32. That is the smallest margin of the three DACs. No size change was made here. Longer units (l = 8 µm at w = 0.84 µm, with the reference scaled alike) would raise the sources' output resistance and halve their mismatch at the same vdsat, at four times the array's gate area and source capacitance, whose effect on h2 (sumnode_range) would have to be run first.

Through the Gm pair the static transfer is monotonic but far from linear: the first codes reach the output at about 0.8 V/V of the pole step, and above code 32 a code moves it by only 3 to 4 % of an average step, because a held decision drives the Gm pair's differential input well past its linear range. The amplitudes adapted in the last whole run (2 to 8) lie where the static gain has fallen by less than 6 % (0.75 V/V at code 8 against 0.80 at code 1, tt_025C_1v80, sample 1). The dynamic h2 over the amplitude code was not run.

### Antennas

signoff does not check antenna rules, so scripts/sumnode_antenna.py runs Magic's own check on build/layout/sumnode.gds (`make sumnode-antenna`, about 35 s). It reads the GDS into Magic with the kit's start-up file, extracts every cell, runs `antennacheck` with the kit's rules (poly 50, li 75, m1 to m5 400 on sidewall area, contacts 3 to 6 on surface, and larger limits for a net that reaches diffusion), prints `antenna_violations = N` and one line per violation, and asks Magic for each violating net's name. It fails on a violation, and also when Magic fails, the top cell is not in the GDS, the check's start or end line or the feedback count is missing, a report line cannot be read, or the report and Magic's feedback disagree.

| check | result |
|---|---|
| drawn summing node, build/layout/sumnode.gds of the tree | 0 violations (`make sumnode-antenna`) |
| nfet gate on a 300 µm m1 wire (tests/cases/antenna_gate_wire.tcl) | 1 violation on net gate_wire, ratio 3,433 against 400, as the wire's sidewall area over the gate area gives |
| same with the device in a subcell and the wire in the top cell (tests/cases/antenna_sub_gate.tcl) | 1 violation |
| same with a 5 µm wire | 0 violations |

tests/test_sumnode_antenna.py runs the three drawn cases through Magic and checks the report reader on a clean report, one and two violations (worst picked in either order and against its own limit) and the failures above.

The check covers the block alone. Inside the summing node dp, dn, amp0..amp5, pole0..pole3 and cal reach gates only, and they pass without a diode. Their lane-level wiring was not checked, because the lane is not drawn.

### Failures met

- One operating point a code took 0.5 to 4 s in the tail bench, because direct iteration does not converge in the bias loop even from the last code's solution and every point falls back on gmin stepping. A DC sweep of one source, with the bits made from the swept code at the rails, still needs gmin stepping at every point but took the cost to about 100 to 140 CPU s a sample. The threshold DACs need no gmin stepping, so they run in a bench of their own at about 9 CPU s a sample.
- The first threshold bench held the five slicers with their clocks low on the DAC outputs. Without rshunt a point stopped on a resistor's voltage coefficient, and with rshunt = 1e12 the operating point found a slicer state that drew about 0.3 µA from errp and put the error DAC 6 mV low at code 11 (against the same deck without slicers). The slicers' reference inputs are gates, so the bench now loads the outputs with their gate and wire capacitance as thr_dac_table does.
- Magic's `antennacheck debug` only sets the switch and runs nothing, and the violations go to stderr while the script's Tcl output goes to stdout. The script asks for the check twice and reads both streams as one.
- The schematic writes the DAC's unit sources and reference as one instance with m = 2^k, and the kit's mismatch term divides by the square root of the subcircuit's own mult, which m does not set. A `--schematic` mismatch run therefore draws one offset for all units of a bit. Two such samples at tt_025C_1v80 gave 0.52 and 0.53 LSB, against a median of 0.17 LSB over the 20 extracted samples, where every unit is its own device. Mismatch runs of the DAC must use the extracted netlist.

### Not done

- The DACs were run at tt_025C_1v80 and ss_n40C_1v71 only, 20 samples each, which shows no yield.
- The threshold DACs' levels are taken at their outputs. The slicers' own mismatch in turning a threshold into a decision is in the offset bench, not here.
- The tail amplitude's dynamic h2 per code, with mismatch or without, was not run.
