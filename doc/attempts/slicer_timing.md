# Slicer decision time at the slow corners

The plan budgets 300 ps from the slicer's clock edge to its latched decision at 5 mV input, at
ss_125C_1v71 and ss_n40C_1v71 (DR-1), so that the selected decision is valid by 450 ps and the retime on
the phase's own falling edge keeps its setup (DR-10). All figures are schematic.

| Attempt | What was tried | Worst clock to output at 5 mV | Run |
|---|---|---|---|
| 1 | One PMOS-input StrongARM with an SR latch | about 600 ps at tt_025C_1v80, so not taken to the slow corners | design run of the slicer, tt only |
| 2 | An lvt PMOS integrator quad followed by a StrongARM latch, isolating inverters and a NOR SR latch | 557 ps at ss_125C_1v71, 529 ps at ss_n40C_1v71, 418 ps at tt_025C_1v80 | bench slicer_timing through `signoff sim`, doc/review |
| 3 | The same front, with a set/reset output latch in place of the NOR latch, the integrator feedback pair removed, a wider first tail and a faster clock inverter (doc/attempts/slicer_faster_decision.spice) | 348 ps at ss_125C_1v71, 367 ps at ss_n40C_1v71, 263 ps at tt_025C_1v80 | plain ngspice copies of slicer_timing with the kit's ss, tt and ff sections and nominal passives |
| 4 | Attempt 3 with the integrator feedback pair back and nfet_01v8_lvt cross-coupled devices in the latch | 338 ps at ss_125C_1v71, 359 ps at ss_n40C_1v71 (outn rising) | plain ngspice deck: one slicer, ±5 mV from 500 Ω, 8 fF loads, the kit's corner files as signoff loads them |
| 5 | A reservoir tail (200 fF MIM refilled while clk is low), a 3 µm lvt feedback pair, a 12 µm tail switch, the latch resets moved to a delayed clock so the clk pin stays at 9 fF, and the trim centred on code 100000 (cells/slicer.spice) | 292 ps at ss_125C_1v71, 276 ps at ss_n40C_1v71, 220 ps at tt_025C_1v80, 168 ps at ff_n40C_1v89 | bench slicer_timing through `signoff sim` at all four corners |

Attempt 5 meets the budget at both slow corners with 8 ps to spare at ss_125C_1v71.

The stored attempt 3 file, run with the corner files of attempt 4, gave 421 to 438 ps for outp falling at
ss_125C_1v71 and drew 360 µA. It lacks the integrator's cross-coupled pair: without it both integrator nodes
rise to the tail and the latch starts from about 1 mV. With the pair restored it gave 365 ps at
ss_125C_1v71 and 414 ps at ss_n40C_1v71, which is where attempt 4 started.

In attempt 4 the latch regenerated slowly at ss_n40C_1v71, because its decision nodes meet near 0.9 V, where
the regular nfet_01v8 has about 0.2 V of overdrive. lvt devices there gave 55 ps at that corner. Wider
latch PMOS made it slower, because the decision nodes carry more gate.

Attempt 5 took the rest from the integrator's start. With a switched tail from vdd, the tail node sank to
0.75 V during reset and took about 50 ps to recharge after the edge. A capacitor that is refilled while clk
is low and switched onto the tail gives the quad its full overdrive at once, and the charge it holds ends
the current after the decision, so the supply current at ff_n40C_1v89 fell from 425 µA (attempt 4, plain
deck) to 315 µA (slicer_timing). A wider
feedback pair splits the integrator nodes before the latch starts.

The record's own next step, the input pair integrating alone with the threshold as a current on the
integrator nodes, was not built. The error slicer's threshold reaches 0.5 V, where a lone input pair is
fully switched, so a current threshold cannot stay linear there. The threshold would also scale with the
input pair's gm and so with the common mode, which R3-3 asks to remove. The quad stays, and its reference
pair is centred on the summing node's common mode instead (doc/notes/slicer.md).
