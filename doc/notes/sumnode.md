# Summing node: bias, preamp, tail DAC, tail pole

The summing node is the preamp with the tail tap hung on its load resistors. The tail DAC steers a binary current into a pole network of its own (polep/polen), and a PMOS Gm pair turns the pole voltage into current in the preamp loads, so the pole network never loads outp/outn. Every current is mirrored from a 20 µA sink of the bias cell into a diode-connected PMOS inside the block. All figures below are schematic with estimated wire loads.

## Design

**bias.** A quarter of vdd (res_high_po divider, 18 µA) is forced across a 22.5 kΩ res_high_po by a PMOS-input amplifier driving a PMOS pass device. A copy of the pass device feeds an NMOS diode, and four long NMOS outputs (W/L 4/2) sink 20 µA each. The current is therefore vdd/4 over a res_high_po, so every res_high_po load that it drives drops a fixed fraction of vdd, which holds the preamp output common mode and the pole common mode across corners. The amplifier runs on a resistor-set current with no zero-current state, so the loop needs no separate start-up circuit (bias_dc starts it from a supply ramp). pd high opens the divider, the amplifier bias and its load mirror, pulls the pass gate to vdd and the NMOS diode to vss.

**preamp.** pfet_01v8_lvt pair (W/L 300/0.35), split tails of 0.87 mA each (pfet_01v8 330/0.5, 55× the diode), 150 Ω res_high_po between the sources with a 38×38 µm MIM across it, and 430 Ω res_high_po loads to vss. The pair's body is at vdd: the extra threshold lets the drain of the device with the lowest gate sit higher before it leaves saturation, which was the limit at ss_125C_1v71 (see below), and the tails still have 0.49 V at ss_n40C_1v71. cal high closes an NMOS/PMOS transmission gate between inp and inn.

**taildac.** Six binary cells, each split in two half sources (pfet_01v8, L = 4 µm, LSB half 0.97 µA, 122 µA at code 63). When a cell is enabled both halves follow dp (to polep when dp is high). When it is disabled, half a is held on polep and half b on polen, so the pole common mode does not move with the amplitude code. Each half source reaches only one pole node at a time, so no switch pair bridges polep and polen. The switch gates come from NOR2/NAND2 gates of (amp, dp/dn) in the private subcircuit taildac_select.

**tailpole.** Each pole node has a MIM capacitor (14.2×14.2 µm) and an 11 kΩ res_high_po to vss, which alone give the longest τ (code 15) and set the pole common mode (0.63 V at tt). Codes 0 to 14 close one NMOS tap switch across a differential res_high_po string, through a 4-to-15 one-hot decoder, so τ = 1.0 ns × 1.15^code in the differential mode only. The Gm pair is pfet_01v8_lvt W/L 200/0.35 with 250 µA split tails and 50 Ω between the sources (weak degeneration, chosen for gm; see design failures).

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
| sumnode_dr1 | the same with the pad at VDDQ and at 0.49 VDDQ: secant gain, saturation margin (|vds| − vdsat) of every pair and tail device of preamp and Gm, tail source-drain, output common mode |
| sumnode_dr4 | 16 copies (one per pole code), DAC idle, one-bit pad pulse (0.49 VDDQ to VDDQ) through the divider, five real slicers each; prints max |h2..h40| / h0 |
| sumnode_dr5 | 32 copies: alternating decisions, copy b has one bit flipped; h2..h12 for every pole code at the sampling edges, dp/dn from PWL through 1 kΩ and two kit inverters (crossing 700 ps after the edge at tt); a 33rd copy with a run of ones at code 15 gives the DAC and pole headroom |
| tailpole_tau | τ per pole code from the differential impedance, with the DAC attached and idle |
| bias_dc | output currents, supply, pd leakage, start-up from a 1 µs supply ramp and restart after pd |

## Results

Schematic with estimated wire loads.

| figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| preamp gain, DC (preamp pins) | 1.61 | 1.50 | 1.82 | 1.70 | preamp_ac |
| peaking at 800 MHz, dB | 2.24 | 2.07 | 2.90 | 2.08 | preamp_ac |
| output common mode, V | 0.475 | 0.471 | 0.421 | 0.484 | preamp_ac |
| preamp supply (both tails), mA | 1.75 | 1.45 | 1.39 | 2.12 | preamp_ac |
| secant gain, pad VDDQ to 0.49 VDDQ | 1.587 | 1.465 | 1.788 | 1.668 | sumnode_dr1 |
| gain against tt, % | 0 | −7.7 | +12.7 | +5.1 | sumnode_dr1 |
| preamp pair and tail saturation margin (min), V | 0.153 | 0.064 | 0.339 | 0.179 | sumnode_dr1 |
| Gm pair and tail saturation margin (min), V | 0.344 | 0.229 | 0.360 | 0.400 | sumnode_dr1 |
| preamp tail source-drain (min), V | 0.699 | 0.699 | 0.490 | 0.745 | sumnode_dr1 |
| output common mode over both pad levels, V | 0.473..0.477 | 0.469..0.473 | 0.419..0.423 | 0.482..0.486 | sumnode_dr1 |

The bench carries the tt secant gain (1.587) as gain_typical and prints gain_deviation_pct against it (12.7 % at ss_n40C_1v71 in the rerun).

| bias output current, µA | 19.1 | 15.4 | 16.1 | 23.7 | bias_dc |
| bias supply, µA | 140 | 113 | 118 | 173 | bias_dc |
| bias start-up from the supply ramp (95 % of final), µs | 1.10 | 1.12 | 1.40 | 1.05 | bias_dc |
| bias leakage with pd high, nA | 0.59 | 0.62 | 0.49 | 0.50 | bias_dc |

The bias current is vdd/4 over a res_high_po by design, so it moves with the res corner (−19 % at ss, +24 % at ff). The preamp, DAC and Gm currents follow it, and their res_high_po loads move the other way, which is what keeps the common modes in place.

### DR-4 (summing node self-tail)

sumnode_dr4 at tt_025C_1v80: h0 = 533 mV (pad 0.49 VDDQ to VDDQ, one bit). The largest |h2..h40| is h2 at every pole code, −12.4 mV (code 0) to −12.7 mV (code 15), which is 2.32 % to 2.38 % of h0 against the 2 % limit, so the check fails. h3 is −3.3 mV (0.6 %), h4 −1.0 mV (0.2 %), and h5 to h40 stay within 0.1 mV. The pole code changes the worst ratio by 0.06 % only, so the pole network is isolated from the summing node as intended. The h2 undershoot is the recovery of the preamp's peaking (with the divider that stands in for the attenuator), not a slow tail. The bench samples 142 ps after the h0 peak (fixed phase of 0.5 UI + 100 ps); a peak-aligned phase was not run. Fixes to try: less peaking (smaller degeneration MIM) or rerunning with the real attenuator. sumnode_dr4 was not run at the slow corners (about 12 minutes a corner).

### DR-5 (tail response at the sampling edges)

Taps at code 63 in mV (positive: a decision of 1 lowers outp − outn), tt_025C_1v80, from characterise (the sumnode_dr5 deck without its headroom copy, standalone, 10 ps step), dp/dn crossing 700 ps after the edge:

| pole code | h2 | h3 | h4 | h5 | h6 | h7 | h8 | h9 | h10 | h11 | h12 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 45.4 | 43.6 | 26.0 | 14.4 | 8.0 | 4.4 | 2.4 | 1.3 | 0.7 | 0.4 | 0.2 |
| 3 | 48.1 | 53.1 | 38.6 | 26.1 | 17.9 | 12.0 | 8.1 | 5.4 | 3.7 | 2.5 | 1.6 |
| 6 | 49.4 | 60.1 | 49.3 | 38.0 | 29.9 | 22.9 | 17.8 | 13.6 | 10.5 | 8.0 | 6.2 |
| 9 | 49.9 | 64.5 | 57.1 | 47.9 | 41.2 | 34.4 | 29.3 | 24.4 | 20.7 | 17.2 | 14.6 |
| 12 | 50.1 | 66.8 | 62.1 | 54.9 | 50.0 | 44.1 | 39.9 | 35.2 | 31.7 | 28.0 | 25.1 |
| 15 | 50.1 | 67.4 | 63.9 | 58.1 | 54.8 | 50.0 | 47.0 | 43.0 | 40.3 | 36.9 | 34.5 |

h3 is larger than h2 at every code: the DAC switches 700 ps after the edge, so at the n+2 edge the pole has had 550 ps, and the preamp output node (430 Ω with about 0.35 pF) adds roughly 150 ps of lag. At short τ, h2 hardly depends on the code because the pole is still charging linearly (I·t/C). The realised h2 at code 15 and full amplitude is 50.1 mV, so the 0 to 40 mV range is met at tt with a step of about 0.8 mV per amplitude code.

The same taps at ss_125C_1v71 from bench sumnode_dr5 (20 ps step, dp crossing 741 ps after the edge):

| pole code | h2 | h3 | h4 | h5 | h6 | h7 | h8 | h9 | h10 | h11 | h12 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25.9 | 36.6 | 24.5 | 16.1 | 10.3 | 6.6 | 4.3 | 2.7 | 1.7 | 1.1 | 0.7 |
| 3 | 26.7 | 41.9 | 32.1 | 24.4 | 18.2 | 13.6 | 10.1 | 7.5 | 5.5 | 4.1 | 3.1 |
| 6 | 27.1 | 45.4 | 38.1 | 32.0 | 26.3 | 21.7 | 17.8 | 14.7 | 12.0 | 9.9 | 8.1 |
| 9 | 27.1 | 47.1 | 42.0 | 37.5 | 32.8 | 29.0 | 25.3 | 22.3 | 19.5 | 17.1 | 15.0 |
| 12 | 27.1 | 47.8 | 44.1 | 41.0 | 37.4 | 34.4 | 31.4 | 28.8 | 26.3 | 24.1 | 22.0 |
| 15 | 27.1 | 47.9 | 44.7 | 42.2 | 39.4 | 37.2 | 34.8 | 32.9 | 30.8 | 29.2 | 27.3 |

**DR-5 fails at ss_125C_1v71.** The realised h2 at the longest τ and full amplitude is 27.1 mV against the 40 mV required (0.43 mV per amplitude code). Three things add up against tt: the bias current is 19 % lower (vdd/4 over a slow-corner res_high_po), so the DAC and Gm currents are too; the Gm pair has less gm when hot; and the DAC switches 41 ps later while the output node is slower, which cuts the 550 ps that h2 gets. The fix needs about 1.5× at this corner. The candidates are a larger DAC current with the pole common mode held down by a push-pull DAC (an NMOS half sinking from the other node), a lower-capacitance preamp output (the 300 µm pair drains dominate it), or a bias reference without the res corner. None of them was tried.

DAC node headroom at full code and the longest τ, from the copy with ones from bit 2 to the end (16 bits) at ss_125C_1v71: polep reaches 0.915 V and the DAC source node 1.256 V, which leaves 0.454 V across the current-source devices (pfet_01v8, L = 4 µm).

Other figures from the tt run: pole common mode 0.63 V (tailpole_tau), τ 1.02 to 8.20 ns over the 16 codes with steps of 14.7 to 15.3 % (tailpole_tau, tt_025C_1v80), Gm pair gain from pole to output 1.07 into 430 Ω (tailpole_tau).


## Design failures met

- The first Gm pair (W 10 µm, 150 µA) had gm/Id of about 4.7, so the pole voltage reached the summing node at a gain of 0.26 and the full-scale h2 at code 15 was about 7 mV. The pair was widened to 200 µm (moderate inversion), its tail raised to 250 µA, its degeneration cut to 50 Ω and the DAC raised to 122 µA, which gave 50 mV at tt.
- In the first DAC a disabled cell split its current through two switches from one source node, so the two switches bridged polep and polen. With the DAC idle the pole collapsed (τ at code 15 read 5.3 ns instead of 8.2 ns), and at partial codes τ would have depended on the amplitude. Each cell now has two half sources, each with its own switch pair.
- With the pair's body tied to its source, the device with the lowest gate (pad at 0.49 VDDQ) left saturation at ss_125C_1v71 (margin −34 mV). The body was moved to vdd.
- The first bias loop put an NMOS follower under a PMOS-input amplifier whose output cannot reach the follower's gate, so the reference sat at 0.27 V instead of 0.44 V. It was replaced by a PMOS pass device, with the amplifier output as its gate. In power-down the amplifier's input pair conducted backwards from the pulled-up output, 67 µA in all; the load mirror now has a series switch.
- The first tail bench fed 16 copies from one dp/dn inverter pair and one bias output. The slow edges and halved currents gave meaningless taps. Every copy now has its own bias cell and its own inverter pair, as in the lane.
- Degeneration resistors of under about 120 Ω cannot be split in two res_high_po halves because the head alone is 59 Ω at W = 5.73 µm; they are single resistors between the sources (the Gm's 50 Ω is two 100 Ω in parallel).

## Model characterisation

model/blocks/sumnode.py characterise(sim) runs two decks: an operating point with a ±10 mV DC sweep for preamp_gain and tail_offset_v, and the deck of sumnode_dr5 (without its headroom copy) for the taps, so the model and the bench read the same response. The tap deck has 32 copies. It took about 8 minutes at tt with a 10 ps step, and bench sumnode_dr5 (the same deck with a 20 ps step and one more copy) about 8 minutes at ss_125C_1v71, so characterise is well above the three minutes of CPU aimed at. A single-copy version (amplitude bits pulsed for one bit with dp held high) ran in 10 s for two codes, but it reads h2 about 17 % low against the two-copy method (its amplitude path has one gate more and only half of each cell switches), so it was not used. tail_per_amp_code is h2/63, which assumes the binary DAC is linear; no partial-code run was made.

At tt_025C_1v80 (standalone, 10 ps step): preamp_gain 1.615, tail_offset_v 4 nV (no mismatch), h2 at code 63 from 45.4 mV (code 0) to 50.1 mV (code 15).

## Not done

- No mismatch or offset run of the preamp, Gm pair or DAC.
- Slicer kickback is not in any of these benches; the slicers sit with their clocks low (about 3 fF each), and sumnode_dr5 uses 75 fF per output in their place.
- The attenuator cell did not exist, so every bench uses a compensated 3.5k/1.5k divider with a 50 Ω pad source.
- DAC linearity over the amplitude code and the Gm's compression for long runs at long τ were not measured.
- τ moves with the res and cap corners (about +27 % at ss, −24 % at ff), so the 1.0 to 8.1 ns range holds at tt only; the adapted pole code absorbs it.

## Findings in other blocks

- The preamp input is about 0.36 pF (pair W 300 µm). The attenuator's lower capacitor must be smaller by that much, or its high-frequency ratio drops to about 0.22 (preamp_ac, atten_800m with an uncompensated divider).
- cells/lane.spice ties d_full to dp and d_full_b to dn, which matches the sign convention above.
- The bias cell's ib_strobe sinks 20 µA like the others; strobe_rx needs a diode-connected PMOS at vdd on its ibias.
