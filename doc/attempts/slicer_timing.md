# Slicer decision time at the slow corners

The plan budgets 300 ps from the slicer's clock edge to its latched decision at 5 mV input, at
ss_125C_1v71 and ss_n40C_1v71 (DR-1), so that the selected decision is valid by 450 ps and the retime on
the phase's own falling edge keeps its setup (DR-10). All figures are schematic.

| Attempt | What was tried | Worst clock to output at 5 mV | Run |
|---|---|---|---|
| 1 | One PMOS-input StrongARM with an SR latch | about 600 ps at tt_025C_1v80, so not taken to the slow corners | design run of the slicer, tt only |
| 2 | An lvt PMOS integrator quad followed by a StrongARM latch, isolating inverters and a NOR SR latch (cells/slicer.spice) | 557 ps at ss_125C_1v71, 529 ps at ss_n40C_1v71, 418 ps at tt_025C_1v80 | bench slicer_timing through `signoff sim`, doc/review |
| 3 | The same front, with a set/reset output latch in place of the NOR latch, the integrator feedback pair removed, a wider first tail and a faster clock inverter (doc/attempts/slicer_faster_decision.spice) | 348 ps at ss_125C_1v71, 367 ps at ss_n40C_1v71, 263 ps at tt_025C_1v80 | plain ngspice copies of slicer_timing with the kit's ss, tt and ff sections and nominal passives |

Attempt 3 is not in the lane yet, because it has not been carried through the transistor lane. What
still blocks 300 ps at ss_125C_1v71 is the integrator: at 5 mV the integrator nodes differ by only about
6 mV when the latch starts, since each side carries a reference device as well as an input device. The
next step is a separate threshold path (a current DAC on the integrator nodes in place of the reference
pair) so that the input pair integrates alone.
