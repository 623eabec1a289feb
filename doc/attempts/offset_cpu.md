# Offset bench CPU time

The review (R3-7) aims at about 20 CPU s for one mismatch sample of the offset bench, so that twenty
samples fit beside the rest of CI, and the bench is now asked to take at most 30 CPU s with the summing node
extracted. The bench holds about 700 transistors (pad, termination, attenuator, VREF ladder, bias, summing
node, two threshold DACs and five slicers with their clock inverters), and the extracted summing node adds
its parasitics. Attempts 1 to 5 are schematic runs of the bench as it stood then (seven search steps, each
from a fresh operating point, and a 14 ns sweep). Attempts 6 to 10 use the extracted summing node. All are
at tt_025C_1v80 on the fixed seeds of signoff's samples.

| Attempt | What was tried | CPU a sample | Run |
|---|---|---|---|
| 1 | Search with alterparam and reset between steps | not recorded a sample; reset parsed the netlist again, about 1 s a step | plain ngspice copies of the bench, no mismatch |
| 2 | Trim bits as DC sources stepped with `alter`, a fresh operating point a step, the step stopped after two decisions unless a vote splits, KLU and a 20 ps ceiling on the time step (the bench as it stands) | 92.5 to 161.3 s for ngspice (samples 5 to 20), 2530 s for all 20 (126 s a sample), 42 min 26 s of wall time | `signoff sim signoff/lane.toml offset --corner tt_025C_1v80 --samples 20 -j 1` |
| 3 | Source stepping in place of gmin stepping | the operating point took half the iterations, but searches ended up to two codes away and the run failed at ff_n40C_1v89 on the third step | plain ngspice copies of the bench |
| 4 | Device bypass | the operating point took 520 iterations against 150, so slower | plain ngspice copies of the bench |
| 5 | A 50 ps ceiling on the time step in place of 20 ps | 110.0 s and 14,211 iterations, against 105.6 s and 13,982 iterations for the same deck with 20 ps run just before it. The final codes were the same, and two residuals moved, by 1.0 and 0.5 mV | plain ngspice, the deck of sample 1 of the 20-sample run as signoff wrote it, with `rusage` added |
| 6 | One transient for the whole search. The clock runs one cycle a step and rests low while the trim gates settle (4.1, 3.3, 2.6, 1.7 and 1.1 ns), the trims step by `stop`, `alter` and `resume`, one decision a step, no seventh step, a six-level staircase (−2.5 to 2.5 mV, 1 mV apart), the gain read in a quiet stretch before the first clock, time-step ceiling 250 ps, device bypass | 60.8 s with one fallback search; ep ended at code 19 against 21, and the gain read 0.0313 against 0.0331 from two operating points | plain ngspice, the deck of sample 2 as signoff wrote it for the extracted summing node, tt_025C_1v80 |
| 7 | As 6 with quiet stretches of 5.0, 4.5, 4.0, 3.5 and 3.0 ns and the gain from one operating point at the end | 77.2, 61.2 and 49.4 s (samples 1 to 3, two with a fallback search); trimmed_mv 3.51, 3.01 and 2.54 against 1.0, 1.5 and 1.0 | `signoff sim signoff/lane.toml offset --corner tt_025C_1v80 --samples 3 -j 1`, run new_tt |
| 8 | Numerics of the search of attempt 7 on sample 1: ceiling 250, 50 and 20 ps, bypass on and off, `trtol=1` | ceilings of 250 and 50 ps turned ep's decision at code 22 (more than one step from its threshold), bypass changed no decision. A clocked cycle took about 320 iterations at 20 ps and about 660 with `trtol=1`, and a quiet stretch of 4 to 5 ns about 200 at 250 ps | plain ngspice, sample 1, search only |
| 9 | As 7 with the present 20 ps ceiling | 124.6, 102.6 and 91.0 s, a fallback search in every sample; trimmed_mv 3.01, 3.01 and 3.04, final codes one or two away from the present bench's | the same command, run new2_tt |
| 10 | A fresh operating point a step as before, one decision a step (1.5 ns), no seventh step, the last step's transient running on into a seven-level staircase (−3 to 3 mV, 1 mV apart), one operating point for the gain, a one-sided fallback search of one decision a period, device bypass (the bench as it stands) | 73.0, 58.4 and 73.4 s (run new3_tt) and 75.6, 64.7 and 73.6 s (run final_tt), against 126.9, about 139 and 152.0 s for the bench of attempt 2 on the same samples; trimmed_mv 2.0, 2.0 and 2.0 against 1.0, 1.5 and 1.0, untrimmed_mv 17.0, 17.0 and 12.0 against 16.75, 16.75 and 11.75 | the same command, runs new3_tt and final_tt, against run base_tt of the bench of attempt 2 (commit 213e358) |
| 11 | As 10 without the staircase's level at zero, since (−1, 0] and (0, 1] mV give the same residual bound | 77.6, 65.7 and 80.4 s, no saving above the spread of the machine's load; trimmed_mv 2.0, 2.0 and 3.04, as ep of sample 3 moved from (1, 2] to (2, 3] mV at the same code when the later levels came a cycle earlier, 2 mV from the earlier bench. Withdrawn | the same command, run final2_tt |

Attempt 10 is what CI runs. Attempts 1, 3 and 4 are recorded with the figures that were kept at the time,
and no CPU time a sample was kept for them.

## Why the aim is out of reach on this bench

With the extracted summing node, reading and expanding the netlist takes about 6 s of every sample, and an
operating point takes 354 Newton iterations with device bypass (548 without). An iteration costs 8 to 11 ms
with the machine's load average between 5 and 10. A clocked 800 MHz cycle takes about 320 iterations at the
20 ps ceiling, since each clock edge and each latch decision needs about four iterations a time point. The
bench of attempt 10 spends six operating points, five 1.5 ns search transients, the 9.5 ns staircase and
one more operating point for the gain, about 6,500 to 7,000 iterations, which is 58 to 76 s.

After parsing, 30 s buys about 2,700 iterations: one operating point and about seven clocked cycles. The
search needs six decisions and the threshold at the final code about seven staircase levels, each a cycle
of its own, so the aim would need a clocked cycle at half its present cost.

One transient for the whole search did not pay, for three reasons.

- The low trim bits settle slowly through the R-2R ladder. A step of bit 0 still had 56 % of its way to go
  after 2 ns and 6 % after 5 ns, and bit 4 had 11 % after 3 ns and 2 % after 5 ns (quiet bench, no clock).
  The quiet stretches therefore add up to about 20 ns, and at the 20 ps ceiling they cost about as much as the
  operating points they replace.
- With a 250 ps ceiling the quiet stretches were cheap, but the clocked cycles then moved decisions by more
  than one trim step (attempt 8). A tighter `trtol` restored them at twice the cost of every clocked cycle.
- Even with the 20 ps ceiling, the first decision after a quiet stretch was not the first decision after an
  operating point. In sample 1, om decided 0 at code 40 after a quiet stretch, where the present bench read
  two ones and the staircase later put the threshold below zero. A probe showed the summing node and the
  threshold DAC outputs equal at every clk0 edge and om's trim gates 0.26 LSB short of code 40, in the
  direction that favours outp = 1. The cause was not found. The searches ended one or two codes away and left
  2.5 to 3.5 mV (attempts 7 and 9).

A fresh operating point a step keeps the search's state the present bench's, and one decision a step with a
shorter staircase halves the cost (attempt 10). What is left to try: the gain from the staircase instead of
an operating point (about 3 s), and decisions read earlier than 0.8 ns after their edge (about 3 s, but the
near-threshold decisions at ss_n40C_1v71 resolve late).
