# Summing node and slicer characterisation CPU time

The model and lane benches each characterise every block at their corner, and the whole characterisation must
fit in 5 CPU minutes a corner. The summing node's and the slicers' decks are aimed at about 150 CPU s of that.
The summing node is the netlist that signoff extracts from the drawn layout (capacitance only), and the slicer is
the schematic. CPU is per deck as the simulator's pool records it, on a machine shared with other work, where the
same deck varied by up to 25 % from run to run.

The baseline is the tree at 213e358, run as `signoff sim signoff/lane.toml model --corner CORNER` with the
characterisation's two workers and the summing node extracted. Its summing node and slicer decks took 576 CPU s
at tt_025C_1v80 and 596 CPU s at ss_n40C_1v71, 17 of them for the summing node (a static deck and one tail deck a
pole code at a 10 ps ceiling on the time step, 24 to 39 s each).

## Tail decks

A tail deck is two whole summing nodes with their bias cells, 7,860 equations. At ss_n40C_1v71 its 9.35 ns
transient at a 10 ps ceiling took 1,021 time points and about 31 s, and loading the kit's models and the netlist
took another 3.6 s and the operating point 2.7 s. Device evaluation is about three quarters of the transient, so
the CPU follows the number of time points and the number of decks.

The figures below are taken at pole code 5 at ss_n40C_1v71, against a deck at a 2.5 ps ceiling (h2 61.517 mV,
h3 74.871 mV, 103 CPU s). They are plain ngspice runs of `tail_deck` through model/ngspice.py with the header
and netlist of the baseline run, one deck at a time.

| Attempt | What was tried | CPU a code | h2, h3 against 2.5 ps (mV) |
|---|---|---|---|
| 1 | Baseline, 10 ps ceiling | 37.7 s | +0.13, −0.09 |
| 2 | Four pole codes as eight copies in one deck, 50 ps ceiling | 89.8 s for the four, against 4 × 19.4 s apart | same taps as apart |
| 3 | 50 ps ceiling, a source of its own putting a time point on every sampling edge | 14 to 22 s | +0.34, −0.25 |
| 4 | 20, 30, 100 ps ceilings with the sampling-edge source | 21 to 27 s, 21 s, 21 s | +0.48, +0.57, +0.33 on h2 |
| 5 | 20, 25, 35 ps ceilings without it | 19 to 22 s | +0.48 to +0.55 on h2 |
| 6 | Gear integration at 50 and 100 ps | 17 s, 16 s | +1.30, −0.98 and +0.60, −0.30 |
| 7 | trtol 1 at 50 ps | 17 s | +0.39, −0.12 |
| 8 | Time points every 10 ps from 30 ps before to 100 ps after each decision transition, 50 and 100 ps elsewhere | 29 s (about 1,000 points) | −0.46, +0.21 and −0.25, +0.12 |
| 9 | reltol 1e-4 and a 100 ps ceiling | 19 s (356 points) | +0.17, +0.02 |
| 10 | reltol 5e-5 and 100 ps, reltol 1e-4 and 200 ps, reltol 3e-4 and 50 ps | 23 s, 21 s, 18 s | +0.18, +0.11; +0.04, +0.25; +0.51, −0.18 |

The error of the coarse decks is made where the flipped decision switches copy a's DAC and not copy b's, about
0.7 ns after the flipped bit's edge. The difference of the copies is exact before that and keeps its error
afterwards. Breakpoints restart the integration at first order, which is why attempt 8 was worse with more points.
Attempt 9 lets the local truncation error place the points at the switching, and it is what the deck uses.

## Fewer pole codes

The pole network is linear in its own node, an RC whose R the code selects, and τ rises by 12 to 14 % a code. Each
tap is therefore a smooth function of the code. The table was interpolated from subsets of the baseline's own
16 codes, tap by tap, and compared with the codes left out.

| Simulated codes | Cubic spline | PCHIP | Cubic spline of asinh(h / 0.1 mV) |
|---|---|---|---|
| 0, 2, 4, ..., 14, 15 (9 decks) | 0.034 mV at tt, 0.075 mV at ss_n40C_1v71 | 0.058, 0.061 | 0.025, 0.068 |
| 0, 3, 5, ..., 13, 15 (8 decks) | 0.12, 0.15 | 0.14, 0.20 | 0.09, 0.06 |
| 0, 3, 6, 9, 12, 15 (6 decks) | 0.21, 0.23 | 0.22, 0.26 | 0.27, 0.33 |
| 0, 4, 8, 12, 15 (5 decks) | 0.66, 0.84 | 0.39, 0.88 | 0.81, 0.59 |
| 0, 5, 10, 15 (4 decks) | 1.19, 1.51 | 1.49, 1.67 | 3.89, 4.57 |

The figure is the largest error of any tap at any interpolated code. We took six decks and a cubic spline, whose
error is below 0.4 % of h2 at either corner.

## The tables against the baseline

Six codes with attempt 9, interpolated, against the baseline's 16 decks (`python` through model/ngspice.py with
the baseline's header and netlist, one deck at a time, two corners side by side):

| Corner | Largest change of any tap | Where | Largest h2 change | CPU of the six decks |
|---|---|---|---|---|
| tt_025C_1v80 | 0.25 mV (0.27 % of h2) | h4, code 1 (interpolated) | +0.24 mV | 18.1 to 23.9 s each |
| ss_n40C_1v71 | 0.31 mV (0.50 % of h2) | h4, code 7 (interpolated) | +0.09 mV | 10.7 to 23.3 s each |

## Slicer decks

The sampling search runs ten transients of one slicer, and the threshold search nine of two. Their ceilings on
the time step were taken from 2 ps to 5 ps and from 10 ps to 25 ps. At tt_025C_1v80 a 10 ps ceiling in the
sampling search moved the delay by one step of the search (0.78 ps), and 5 ps gave the same bits as 2 ps. The
threshold search gave the same bits at 10 and 25 ps with both edges, and at 10 and 20 ps on the first edge alone
(stopped at 1.3 ns). We kept both edges. The clock to outp deck measures delays and keeps its 2 ps step.
Stepping the sampling search's source with `alter` in place of alterparam and reset saved nothing, because the
reset is a small part of each run.

## Model bench

`MOSAIC_SPICE_CACHE=off signoff sim signoff/lane.toml model --corner CORNER -j 2` on tree 9d98c1d (the model,
summing node extracted), against the baseline. The front end and strobe tables came out identical to the
baseline's, so every change in the model's figures comes from the tail table.

| Figure | tt_025C_1v80 before | after | ss_n40C_1v71 before | after |
|---|---|---|---|---|
| summing node and slicer decks, CPU s | 576.0 | 120.9 | 596.3 | 130.5 |
| sumnode_static | 8.8 | 8.1 | 6.8 | 5.2 |
| tail decks | 16 × 23.8 to 39.1 | 6 × 14.0 to 16.9 | 16 × 29.5 to 39.1 | 6 × 15.2 to 21.0 |
| slicer_sampling, slicer_clk_to_q, slicer_threshold_gain | 21.6, 3.9, 9.8 | 9.1, 3.8, 6.4 | 24.7, 4.5, 13.8 | 8.7, 3.7, 6.4 |
| whole characterisation, CPU s | 1,446 | 994.5 | 1,488 | 993.5 |
| largest tap change, % of h2 | | 0.27 | | 0.50 |
| slicer figures, preamp_gain, tail_offset_v | | unchanged | | unchanged |
| model_eye_height_scan_mv | 294.967 | 294.977 | 363.81 | 363.784 |
| model_eye_width_ui | 0.988802 | 0.988815 | 0.957422 | 0.957436 |
| timing_margin_ui | 0.823007 | 0.823017 | 0.79241 | 0.792418 |
| tail_settle_ui | 42,702 | 44,098 | 44,756 | 44,756 |
| pole_codes_inside | 3 | 2 | 4 | 4 |
| chosen codes, adaptation errors, latest exit | | unchanged | | unchanged |

At tt_025C_1v80 one of the four adaptation runs ended at pole code 13 in place of 12, which took
pole_codes_inside from 3 to 2 and tail_settle_ui up by 3.3 %. The adaptation's outcome moves in whole codes, so
it answers to very small changes of the table. The baseline's own table scaled by 1.001 gave the same 44,098 UI,
pole_codes_inside 2 and final pole codes 12, 13, 12, 12, with the same chosen codes (lane_codes.choose on the
baseline's characterisation, outside signoff, 1,478 CPU s).

At ff_n40C_1v89 the same bench on tree c8bbe80 took 132.7 CPU s for these decks (sumnode_static 7.5 s, six tail
decks of 16.3 to 19.5 s, slicer 9.0, 3.7 and 6.7 s), against 524.9 s in a baseline run of tree 213e358 at that
corner (tail decks 24.0 to 35.8 s). Against that run the largest tap change was 0.33 % of h2, the slicer
figures, preamp_gain and tail_offset_v were unchanged, and so were the chosen codes, tail_settle_ui (50,592) and
pole_codes_inside (0, the pole at code 15). model_eye_height_scan_mv went from 300.567 to 300.675,
timing_margin_ui from 0.811288 to 0.811494 and latest_exit_ui from 101,472 to 86,784.
The baseline's ff_n40C_1v89 table scaled by 1.001 also gave latest_exit_ui 86,784, with the same chosen codes
and tail_settle_ui (lane_codes.choose on that run's characterisation, outside signoff, 1,317 CPU s).

## Result

The summing node and slicer decks take 121 to 133 CPU s a corner in the model bench, against 525 to 596 s,
which meets the aim of about 150 s. The chosen codes did not move at any of the three corners, the model eye
height moved by at most 0.11 mV, and the adaptation figures that moved (tail_settle_ui at tt_025C_1v80,
latest_exit_ui at ff_n40C_1v89, pole_codes_inside at tt_025C_1v80) took the values that a 0.1 % scaling of the
baseline's own table gives. The lane bench was not run, so the model's agreement with the transistor lane and
the DR-8 and DR-9 figures were not measured again. They are computed from the same tables, which moved by at most
0.5 % of h2 at an amplitude code of 2 to 6.
