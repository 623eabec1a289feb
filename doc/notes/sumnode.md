# Summing node: bias, preamp, tail DAC, tail pole

The summing node is the preamp with the tail tap hung on its load resistors. The tail DAC steers a binary current into a pole network of its own (polep/polen), and a PMOS Gm pair turns the pole voltage into current in the preamp loads, so the pole network never loads outp/outn. Every current is mirrored from a 20 µA sink of the bias cell into a diode-connected PMOS inside the block. All figures below are schematic with estimated wire loads.

## Design

**bias.** A quarter of vdd (res_high_po divider, 18 µA) is forced across a 22.5 kΩ res_high_po by a PMOS-input amplifier driving a PMOS pass device. A copy of the pass device feeds an NMOS diode, and four long NMOS outputs (W/L 4/2) sink 20 µA each. The current is therefore vdd/4 over a res_high_po, so every res_high_po load that it drives drops a fixed fraction of vdd, which holds the preamp output common mode and the pole common mode across corners. The amplifier runs on a resistor-set current with no zero-current state, so the loop needs no separate start-up circuit (bias_dc starts it from a supply ramp). pd high opens the divider, the amplifier bias and its load mirror, pulls the pass gate to vdd and the NMOS diode to vss.

**preamp.** pfet_01v8_lvt pair (W/L 300/0.35), split tails of 0.87 mA each (pfet_01v8 330/0.5, 55× the diode), 150 Ω res_high_po between the sources with a 38×38 µm MIM across it, and 430 Ω res_high_po loads to vss. The pair's body is at vdd: the extra threshold lets the drain of the device with the lowest gate sit higher before it leaves saturation, which was the limit at ss_125C_1v71, and the tails still have 0.49 V at ss_n40C_1v71. cal high closes an NMOS/PMOS transmission gate between inp and inn. The MIM sets the peaking, and with it the undershoot at h2 that fails DR-4 (see below).

**taildac.** Six binary cells, each split in two half sources (pfet_01v8, L = 4 µm, LSB half 0.97 µA, 122 µA at code 63). When a cell is enabled both halves follow dp (to polep when dp is high). When it is disabled, half a is held on polep and half b on polen, so the pole common mode does not move with the amplitude code. Each half source reaches only one pole node at a time, so no switch pair bridges polep and polen. The switch gates come from NOR2/NAND2 gates of (amp, dp/dn) in the private subcircuit taildac_select.

**tailpole.** Each pole node has an 8×8 µm MIM (0.13 pF, about 0.37 pF with the Gm gates, DAC drains and wires) and an 11 kΩ res_high_po to vss, which sets the pole common mode (0.63 V at tt). A differential res_high_po string ends in a fixed segment that gives the longest τ (code 15). Codes 0 to 14 close one NMOS tap switch of the string through a 4-to-15 one-hot decoder. τ runs from 0.48 to 2.96 ns at tt in steps of 12 to 14 %, in the differential mode only. The capacitor is small because the DAC must move the pole fast enough for h2 when d_full comes 731 ps after the edge at the slow corners. The common-mode resistors then bound the longest τ at about 4.0 ns at tt (R·C), which is why the range stops near 3 ns. The Gm pair is pfet_01v8_lvt W/L 120/0.35 with 250 µA split tails and 50 Ω between the sources.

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
| sumnode_dr1 | the same with the pad at VDDQ and at 0.49 VDDQ: secant gain, saturation margin (\|vds\| − vdsat) of every pair and tail device of preamp and Gm, tail source-drain, output common mode |
| sumnode_dr4 | DAC idle, a one-bit pulse (pad 0.49 VDDQ to VDDQ, 40 ps edges), every pole code in turn. Copy a is the summing node alone, driven at the attenuated levels from 200 Ω. Copy b takes the pulse at the pad through pad_esd and the attenuator. VREF from vref_ladder, five slicers (clocks low) on each copy. Prints the largest \|h2..h40\| / h0 of each copy, read k UI after the peak |
| sumnode_dr5 | written by `python -m model.blocks.sumnode`. Three copies: a alternates its decisions, b has one decision flipped, c holds ones from that bit on (DAC and pole headroom). Every pole code in turn at full amplitude, with d_full crossing at the decision path's latest transition for the supply. Prints h2..h12 for every code, h2 at code 15 (h2_longest_mv), the largest h3/h2, then sweeps the crossing from 450 to 750 ps at code 15 |
| tailpole_tau | τ per pole code from the differential impedance, with the DAC attached and idle |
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

The secant gain of sumnode_dr1 is judged against the tt figure that the bench carries as gain_typical (1.602). The bias cell is unchanged, and its bias_dc runs (`signoff sim`) gave 19.1, 15.4, 16.1 and 23.7 µA per output at tt, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89, a start-up of 1.05 to 1.40 µs from the supply ramp and 0.49 to 0.62 nA with pd high. It is vdd/4 over a res_high_po by design, so it moves with the res corner (−19 % at ss, +24 % at ff). The preamp, DAC and Gm currents follow it, and their res_high_po loads move the other way, which keeps the common modes in place.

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

model/blocks/sumnode.py characterise(sim) runs a static deck (operating point with a ±10 mV DC sweep for preamp_gain and tail_offset_v) and one tail deck per pole code, 17 decks that the simulator runs side by side on its slots. Each tail deck holds copies a and b of sumnode_dr5 at full amplitude, with d_full at the decision path's latest transition for the corner's supply, and reads h2..h12 at the sampling edges. tail_per_amp_code is h2/63, which assumes the binary DAC is linear. No partial-code run was made. At ss_125C_1v71 the 17 decks took 133 CPU s in all (6 to 11 s each, plain ngspice through model.ngspice with one slot), against the aim of about 3 CPU minutes a corner, and gave the same h2 at code 15 as the bench (48.59 mV). preamp_gain was 1.518 there.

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

- No mismatch or offset run of the preamp, Gm pair or DAC.
- Slicer kickback is not in any of these benches. The slicers sit with their clocks low, and sumnode_dr5 uses 75 fF per output in their place.
- preamp_ac and sumnode_dr1 still use a compensated divider in place of the attenuator cell. sumnode_dr4 has the attenuator in copy b.
- DAC linearity over the amplitude code and the even/odd pattern of the long-τ taps were not studied.
- The model's DR-6 run was not repeated with the new pole range and tail table, so R3-2 (the adapted pole at least two codes inside its range) is not verified. The range now starts at 0.48 ns at tt, below the 1.0 ns rail on which the pole settled before, and ends at 2.96 ns.
- τ moves with the res and cap corners, from 0.37 to 2.29 ns at ff_n40C_1v89 to 0.64 to 3.89 ns at ss_125C_1v71 (tailpole_tau). The adapted pole code is expected to absorb it, which the model run above would show.

## Findings in other blocks

- The preamp input is about 0.36 pF (pair W 300 µm). The attenuator's lower capacitor must be smaller by that much, or its high-frequency ratio drops to about 0.22 (preamp_ac, atten_800m with an uncompensated divider).
- cells/lane.spice ties d_full to dp and d_full_b to dn, which matches the sign convention above.
- The bias cell's ib_strobe sinks 20 µA like the others. strobe_rx needs a diode-connected PMOS at vdd on its ibias.
- h2 ≥ h3 at the slow corners needs d_full at the DAC by about 600 ps after the sampling edge at ss_125C_1v71, against 731 ps from dfe_select_timing.
