# Logic bench time

The logic bench (bench `logic`, tests/logic/run_logic.py) must finish within 2 minutes of wall time alone, and
the lane bench's logic run (case writer and `run_logic.py --codes`) within about 60 CPU s a corner. In a loaded
whole run the Icarus bench did not finish inside its 15 minutes, so logic_bench gave no value. Every figure
here is RTL simulation around the stated model of tests/cases/logic_model_tt.json, run on the shared machine
with a load average between 6 and 10 on its eight cores, one core for these runs. Every run wrote into a
folder of its own outside the tree, given with --out or SIGNOFF_DIR, and those folders are not kept.

| Attempt | What was tried | Figure | Run |
|---|---|---|---|
| 0 | The bench as it was: cocotb on Icarus 13, two toplevels | 5 min 43 s wall, 339 CPU s; 23 cases, 0 failures; the byte's cases 299 s, the vote cases 34 s | `signoff sim signoff/lane.toml logic -j 1` at 213e358 |
| 1 | Verilator 5.046 through cocotb's runner commands, one build per toplevel at -O1, plant unchanged | 3 min 23 s wall, 199 CPU s; builds 38 s and 20 s; tail_limit failed (no lane on its limit) and every slip moved by 8 | `run_logic.py` on the tree of 213e358 with the new build |
| 2 | The plant starts 1 ns before the fourth pclk edge after reset instead of on it (the race below) | the byte's cases in 106 s, all passed, phase changes, codes, trims, slips and tail-limit events equal to attempt 0 line for line | the byte's cases alone on the build of attempt 1 |
| 3 | Plant: the tail of earlier steps for the eight bits at once, each bit's own-step corrections in a Python loop per lane | 310 to 120 µs a plant step; the byte's cases in 56 s, logs equal to attempt 0 | plant against the old one over 24,000 steps of random codes, outputs equal; the byte's cases on the build of attempt 1 |
| 4 | One build: tb_byte brings out a dq_vote of its own, one simulation for every case; design at -O1, runtime at -O0 | 2 min 2 s wall, 122 CPU s; build 31 s; vote cases 30 s, because the byte's clocks ran beside them | `signoff sim signoff/lane.toml logic -j 1`, the tree just before 4b9cc06 |
| 5 | The vote stream counted its votes again for every word (quadratic), and the byte's read clock rests in the vote cases | vote cases 34 s (Icarus) and 30 s (attempt 4) to 13 s, the same streams | the cases on the build of attempt 4 |
| 6 | The design compiled as one file, without precompiled headers (VM_PARALLEL_BUILDS=0) | make 28.7 s to 20.3 s | the build commands of run_logic.py by hand |
| 7 | Each lane's settings kept by its codes; each bit takes out its own step's decisions as it is decided | about 100 µs a plant step against 210 to 340 µs for the old plant in the same run | plant outputs equal to the old plant's over 24,000 steps |
| 8 | Public signals named in a Verilator configuration file in place of --public-flat-rw | build 20.9 s, no gain; tb_byte's ports were then out of cocotb's reach | not kept |
| 9 | The bench at 2f04411, at nice 19 beside the loaded machine | 1 min 56 s wall, 114 CPU s; 23 cases, 0 failures | `nice -n 19 signoff sim signoff/lane.toml logic -j 1` |
| 10 | The host polls with one timer in place of a wake-up each pclk cycle, landing on the same edge | the byte's cases 64 s to 56 s on one build, logs equal to attempt 0 | the cases on the build of attempt 11 |
| 11 | The bench as committed (99ff495) | 1 min 41 s wall, 101 CPU s (build 25 s, cases 74 s); 23 cases, 0 failures; logs equal to attempt 0 | `signoff sim signoff/lane.toml logic -j 1`, load average 8 to 9 |
| 12 | The planted fault tests/faults/logic_zq_polarity.patch on a copy of 99ff495 | failures = 6 (full_sequence, codes_termination, codes_trims, codes_dfe, adaptation_exit, prbs_error_free), row logic_bench missed | the same command in the patched copy |
| 13 | The lane's logic run as the lane bench makes it: writer with `--seeds 0` and then `run_logic.py --codes` | 82 CPU s (writer 35 s, most of it the pad model's waveforms, which the eye scans and the plant tables share; code run 47 s); against 226 to 503 CPU s a corner in whole runs before | model/logic_codes.find on the tt_025C_1v80 characterisation of `signoff sim signoff/lane.toml model --corner tt_025C_1v80 --schematic -j 1` at ebc8bd5 |
| 14 | The writer takes the strobe and VREF codes that the lane bench has chosen (`--strobe`) instead of choosing them again | 71 to 74 CPU s (writer 28 to 31 s, build 21 to 22 s, full sequence 20 to 22 s); the case equal to attempt 13's apart from its run line, the same codes | the same, at 762e173 and 99ff495 |

## The start race

clk_rd falls with every pclk edge. The plant used to start on the fourth pclk edge after reset, and Icarus let
the coroutine woken by that edge still see the clk_rd edge of the same instant, while Verilator had passed it.
The plant therefore started one read-clock cycle later in Verilator, with other noise and every slip 8 bits away.
That was not a logic fault, and tail_limit's claim (at least one lane ends on its limit) held in one noise
draw and not in the other. The plant now starts 1 ns before that edge, which gives the edge to both
simulators alike.

## What is left

The bench meets its 2-minute aim alone, with about 20 s to spare on the loaded machine. Of about 200 µs a
read-clock cycle in the byte's cases, the plant takes about 100, cocotb's wake-up and the port reads and writes
about 50, and Verilator's own evaluation about 11 (500 µs of simulated time alone took 1.07 CPU s). The build is
a quarter of the bench, most of it Verilator's runtime library, which no bench may keep from an earlier run.

The lane's logic run misses its aim of about 60 CPU s a corner at 71 to 74. The writer's plant tables take 28 s,
nearly all of it in the pad model's recurrence (model/pad.py) for the periodic patterns, PRBS15 the longest.
Those tables are what the plant plays, so we left them as they are.
