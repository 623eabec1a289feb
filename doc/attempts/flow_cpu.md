# CPU time of the byte logic's flow

The flow (bench flow, flow/flow_bench.py) must take at most 40 CPU minutes, user and system time of every
process it starts, with no route violations left. The whole run of 7b3bf92 took 153 CPU minutes, 118 of them in
detailed routing (32.5 minutes of wall time on four threads). Every attempt below runs
`.venv/bin/python flow/flow_bench.py --threads 2 --work runN` under /usr/bin/time on the tree of its day, with
other work on the machine, runN being a scratch folder outside the repository. CPU times a step are the ones ORFS
writes at the end of each step's log, and those inside detailed routing the router's own (DRT-0267). Figures are
the bench's cpu_minutes, which /usr/bin/time's user and system time matched, and every slack is from the routed
layout with extracted parasitics.

| Attempt | What was tried | CPU | Route violations | Run |
|---|---|---|---|---|
| 1 | The flow as it stood (35 %, density 0.50, half of met1 for global routing), two threads | stopped after the router's second iteration: synthesis 0.6 min, floorplan 0.2 min, placement 2.4 min, tree 0.8 min, global route 11.4 min (7.1 of them in its pin access), detailed route's pin access 7.4 min, iteration 0 8.4 min, iteration 1 6.8 min | 7,092 after iteration 0 (2,820 met1 shorts, 1,226 met1 spacing), 2,248 after iteration 1 | run1 |
| 2 | Cells padded by two sites in global placement and one in detailed placement; the global router's own pin access left out (flow/global_route.tcl) | 39.7 min (24.2 min wall): placement 2.7 min, global route 3.3 min, detailed route 30.6 min (pin access 2.8 min, iterations 0 to 3 7.2, 5.4, 4.5 and 2.4 min, then a second pass after 15 antenna diodes, about 6 min) | 5,548 after iteration 0, 1,499 after iteration 1, 0 at the end; setup −0.105 ns and hold −0.241 ns at ss_100C_1v60 | run2 |
| 3 | As 2, with 30 % of met1 and 70 % of met2 for global routing (adjustments 0.7 and 0.3), and diodes in global routing against ratios 20 % below the kit's | 33.5 min (19.7 min wall): placement 2.5 min, tree 1.2 min, global route 3.9 min, detailed route 24.3 min (pin access 2.6 min, iterations 0 and 1 5.1 and 4.7 min, first pass 14.7 min, then a second pass after 19 diodes, about 5.7 min) | 4,318 after iteration 0, 657 after iteration 1, 0 at the end; the margin's 63 diodes left the router with 12 antenna violations, against 11 without them; setup −0.145 ns and hold −0.371 ns at ss_100C_1v60 | run3 |
| 4 | As 2, with 20 % of met1 and 60 % of met2 (adjustments 0.8 and 0.4), without the margin's diodes | 38.8 min (21.4 min wall): global route 3.0 min, detailed route 29.9 min (first pass 13.4 min, then 25 antenna violations, 29 diodes and a second pass, then one more violation, 2 diodes and a third) | 3,806 after iteration 0, 489 after iteration 1, 0 at the end; setup −0.079 ns and hold −0.327 ns at ss_100C_1v60 | run4 |
| 5 | As 3, without the margin's diodes | 37.2 min (20.4 min wall): global route 2.5 min, detailed route with a first pass of 16.8 min, then 11 antenna violations, 14 diodes and a second pass | 4,239 after iteration 0, 0 at the end; setup −0.140 ns and hold −0.372 ns at ss_100C_1v60 | run5 |

Attempt 3 is what the flow runs: 33.5 CPU minutes, 0 route violations, 15,740 cells and 171,391 µm². Its
setup and hold slack at ss_100C_1v60 (−0.145 and −0.371 ns) are worse than those of the whole run of 7b3bf92
(−0.030 and −0.287 ns), on the same two paths: the regressor's plane_ones to weighted[20], and rd_word against
word_clk. Attempts 3 and 5 differ only in the margin's diodes, and their gap of 3.7 minutes is mostly the
router's first pass (14.7 against 16.8 minutes). How much of it the diodes cause and how much is the router's
spread between alike layouts was not measured. The flow was not run in a whole `signoff run`.
