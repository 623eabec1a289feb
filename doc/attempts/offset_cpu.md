# Offset bench CPU time

The review (R3-7) aims at about 20 CPU s for one mismatch sample of the offset bench, so that twenty
samples fit beside the rest of CI. The bench holds about 700 transistors (pad, termination, attenuator,
VREF ladder, bias, summing node, two threshold DACs and five slicers with their clock inverters). A sample
is seven search steps, each from a fresh operating point, and a 14 ns sweep. All figures are schematic, at
tt_025C_1v80 unless another corner is named.

| Attempt | What was tried | CPU a sample | Run |
|---|---|---|---|
| 1 | Search with alterparam and reset between steps | not recorded a sample; reset parsed the netlist again, about 1 s a step | plain ngspice copies of the bench, no mismatch |
| 2 | Trim bits as DC sources stepped with `alter`, a fresh operating point a step, the step stopped after two decisions unless a vote splits, KLU and a 20 ps ceiling on the time step (the bench as it stands) | 92.5 to 161.3 s for ngspice (samples 5 to 20), 2530 s for all 20 (126 s a sample), 42 min 26 s of wall time | `signoff sim signoff/lane.toml offset --corner tt_025C_1v80 --samples 20 -j 1` |
| 3 | Source stepping in place of gmin stepping | the operating point took half the iterations, but searches ended up to two codes away and the run failed at ff_n40C_1v89 on the third step | plain ngspice copies of the bench |
| 4 | Device bypass | the operating point took 520 iterations against 150, so slower | plain ngspice copies of the bench |
| 5 | A 50 ps ceiling on the time step in place of 20 ps | 110.0 s and 14,211 iterations, against 105.6 s and 13,982 iterations for the same deck with 20 ps run just before it. The final codes were the same, and two residuals moved, by 1.0 and 0.5 mV | plain ngspice, the deck of sample 1 of the 20-sample run as signoff wrote it, with `rusage` added |

Attempt 2 is what CI runs. Attempts 1, 3 and 4 are recorded with the figures that were kept at the time,
and no CPU time a sample was kept for them.

## Why the aim is out of reach on this bench

The deck of sample 1 took 13,982 Newton iterations in 103.7 s, about 7.4 ms an iteration with the machine's
load average between 3 and 5. At that rate 20 s buys about 2,700 iterations, fewer than the 14 ns sweep
alone takes (about 3,700). The ceiling on the time step does not bind, because the latches' regeneration
and the clock edges already hold the step below it (attempt 5). The operating points cost 150 to 550
iterations a step, and each step's transient 700 to 1,000.

Twenty CPU seconds would need a bench of a fraction of the size, or far fewer time points. Neither fits the
findings that the offset must be measured with the pad, termination, attenuator and ladder attached
(DR-2) and all five slicers loaded as in the lane. We did not try one transient for the whole search with the
trims stepped inside it. The trim gates settle with a time constant near 1 ns (about 26 kΩ of ladder, estimated from
the cell's resistor sizes, on the 4×4 µm gate capacitor), so each step would need about 6 ns before its decisions, more transient time
than the operating points it saves.
