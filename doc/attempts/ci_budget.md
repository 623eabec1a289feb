# Whole-run budget

A whole `.ci/run` must finish within 45 minutes of wall time on eight cores and 200 CPU minutes in all, so that
a two-core CI still lands inside its 120 minutes. We aim at 150 CPU minutes. Every figure here is user plus
system time.

## Whole runs

| Run | Wall | CPU | Result |
|---|---|---|---|
| clean clone of 213e358, eight cores | 103.5 min | 572 min | exit 2: bench logic passed its 15-minute time-out, so logic_bench had no value and the logic fault no catch |
| clean clone of 41880cd, eight cores, empty HOME, CI=true | 45.6 min | 231 min | exit 0: sumnode SIGNOFF PASS, lane and crossed SIGNOFF OPEN (only pending items fail) |
| clean clone of 4e5c20c, the same way, nothing else running | 44.5 min | 234 min | exit 0, the same verdicts and every row's figure the same as in the run of 41880cd |
| clean clone of ad36bce (threshold DACs of 2 kohm into 1 pF), eight cores, empty HOME | 79.4 min | 395 min | exit 0, the same verdicts; the machine was slower that day, when the lane bench of 9e6022b took 605 CPU s to characterise ss_125C_1v71 against 465 in its whole run |
| clean clone of 81e53f2 (the same cells), eight cores, empty HOME, nothing else running | 39.5 min | 206.5 min | exit 0, the same verdicts; characterisation 400 to 566 CPU s a corner, lane transient 6.3 to 7.4 CPU s a bit, flow 27.7 CPU minutes |

The run of 41880cd was timed by `/usr/bin/time -v bash .ci/run`. A `signoff sim` of the lane bench at
tt_025C_1v80 ran beside its first 18 minutes and a model bench at tt_025C_1v80 beside its last few, so its wall
time is a little longer than a quiet machine would give. Their CPU is not in the 231 minutes. The run of
4e5c20c changed documents only against 41880cd and ran alone.

## CPU a bench in the run of 41880cd

The split comes from reading every process's CPU time in /proc every 2 s during the run and sorting processes by
their run folder. Processes shorter than one reading are missed, so the rows add up to about 224 of the 231
minutes. The flow's row is its own figure.

| Bench | CPU min | Of which |
|---|---|---|
| lane, four corners | 112 | characterisation 465 to 634 s a corner; logic run 70 to 77 s; transient 7.0 to 8.6 s a bit over 136 bits |
| model, four corners | 36 | characterisation 444 to 588 s a corner; the model's adaptation and eye scans about 45 s |
| flow | 32 | 17.8 min of wall time on two threads |
| offset, 20 samples | 27 | about 80 s a sample beside the lanes |
| faults | 5 | taildac_current (sumnode_range at four corners) 2.8, logic_zq_polarity 1.1, the two termination faults 1.5 |
| pytest, build, venv | 2 | |
| other benches and configurations | 10 | sumnode_range 3.3, logic 1.5, termination 1.2, crossed.toml 3.3, sumnode.toml 1.3 |

Before this run the largest items were the lane benches (about 280 minutes, characterisation 1,513 to 2,012 CPU s
a corner), the flow (153 minutes) and the offset bench (42 minutes).

## What changed

| Item | Before | After | Record |
|---|---|---|---|
| shared characterisation between lane and model benches | shared | each bench its own | design note in Model and lane bench |
| front-end and strobe decks, tt_025C_1v80 | 870 CPU s | 320 CPU s | Front-end and strobe characterisation CPU |
| summing node and slicer decks, tt_025C_1v80 | 576 CPU s | 121 CPU s | Summing node and slicer characterisation CPU time |
| logic bench, alone | 5 min 43 s wall (Icarus) | 1 min 41 s (Verilator, reset test on Icarus) | Logic bench time |
| lane's logic run, a corner | 226 to 503 CPU s | 70 to 77 CPU s | Logic bench time |
| flow | 153 CPU min | 32 CPU min, 0 route violations | CPU time of the byte logic's flow |
| offset bench, a sample | 126 CPU s (schematic) | 65 to 76 CPU s alone (extracted) | Offset bench CPU time |
| lane transient | 7.8 to 9.5 CPU s a bit | 7.0 to 8.6, no lever kept | Lane transient speed |

## Open

The run of 81e53f2 misses 200 CPU minutes by 6.5 and meets 45 minutes of wall time. The same cells in the run of
ad36bce missed both by far, so the margin depends on the machine's speed on the day. In the run of 41880cd the
lane transient (about 70 CPU minutes for four corners) was the largest item, then the characterisation run twice a corner
(about 70 CPU minutes for eight runs against 40 at 300 s each), whose strobe path deck carries the receiver with
its real clock loads. The flow starts 24 to 26 minutes into the run, after every bench with corners has started,
and takes 18 to 19 minutes on two threads, so it sets the wall time; the machine is nearly idle meanwhile.
