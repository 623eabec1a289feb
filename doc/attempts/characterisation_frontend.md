# Front-end and strobe characterisation CPU

Every lane and model bench characterises its own corner, and all blocks together must fit in about 5 CPU minutes
a corner. The front end's decks (tables, pad edges, step, pad load, DC transfer), the strobe path and the strobe
receiver's two table decks were aimed at about 150 CPU s a corner, so that the summing node and slicer decks fit
beside them. Before this work they took 870 CPU s at tt_025C_1v80 and 891 at ss_n40C_1v71.

## Where the time went

The front end's decks carry the extracted summing node, and the pad edge and strobe path decks also carry the
channel. Three causes dominated.

- Every point of a DC sweep with the extracted summing node ends in gmin stepping, even at tt (all 56 points of
  the pad sweep and all 81 of the transfer logged it), so each sweep cost 80 to 140 CPU s.
- The transients ran at a 5 ps ceiling from start to end, including 70 ns of the step's slow tail and 12.5 ns of
  idle line before the first pad edge.
- The strobe path ran 32 strobe cycles, of which about 4 ns is the strobe's flight down the channel and about
  15 ns the settling of the receiver's input coupling.

## What we changed

- The pad's DC current and the front end's DC transfer come from an 8 us ramp in a transient, with a PWL corner
  on every table level so that the transient takes a point exactly there. The ramped transfer stays within
  0.05 mV of the DC sweep, and the pad current within 0.1 uA. The admittance still comes from `.ac` at the middle
  of the swing, in the same deck.
- The step keeps a corner every 5 ps over its ramp and the 1.5 ns after it, and a 100 ps ceiling beyond. Against
  a 1 ps reference the first 10 ns agree to 4e-5 of the swing, closer than the old 5 ps deck (9e-4).
- The pad edges and the strobe path run at the 10 ps ceiling of the transistor lane itself. At 20 ps and above
  the channel's lines drift by millivolts on a quiet line, so 10 ps is also the largest usable ceiling.
- The pad levels come from two operating points with the driver off and on. The old low level was read 30 ns
  after the fall and sat 1.5 mV above the DC level. With both levels from DC, each edge window is 24 UI.
- The strobe path runs 24 cycles. The phase is read from the last nine clock edges in three groups of three,
  and the group means are extrapolated as a geometric series, since the coupling settles with a ratio of about
  0.6 to 0.7 per cycle.
- The strobe receiver's table decks run on KLU. The tables agree with the old ones to 1e-19 s.

## Attempts

All runs are ngspice at one corner. Attempts 1 to 22 ran single decks through model.ngspice on the header and
extracted netlist of the baseline model-bench runs (`signoff sim signoff/lane.toml model --corner CORNER` with
`--out` base/model_tt and base/model_ssn40 in the scratch folder). Attempts 23 and 24 are whole model-bench runs
of this branch. CPU is ngspice's own, per deck, on a machine shared with other work, so single figures scatter
by about 15 %.

| Attempt | Deck | What was tried | CPU | Result |
|---|---|---|---|---|
| 1 | step, tt | 50 ps ceiling | 12.2 s | 0.47 % of the swing off in the first 110 ps |
| 2 | step, tt | 20 ps ceiling | 23.9 s | 0.2 % off at the ramp's middle |
| 3 | step, tt | 50 ps ceiling, trtol=1 | 10.7 s | 0.33 % off |
| 4 | step, tt | reference: 1 ps ceiling, 10 ns | 73.8 s | the 5 ps deck is 9e-4 off it |
| 5 | step, tt | corners every 5 ps for 1 ns, 50 ps ceiling | 22.9 s | 4e-5 off the reference |
| 6 | step, tt | corners for 1 ns, 200 ps ceiling | 13.8 s | 1.2e-4 off just after the corners end |
| 7 | step, tt | corners for 1.5 ns, 100 ps ceiling (kept) | 22.4 s | as attempt 5 |
| 8 | edges, tt | 50 ps ceiling | 97.7 s | quiet line drifts by ±3 mV, low level 17 mV off; refused |
| 9 | edges, tt | 20 ps ceiling | 80.5 s | low level 2.6 mV off; refused |
| 10 | edges, tt | 10 ps ceiling | 57.1 s | levels to 1e-8 V, waveform within 0.37 mV |
| 11 | edges, tt | 10 ps, 2 idle UI | 67.3 s | as attempt 10 |
| 12 | edges, tt | 10 ps, 24 UI windows, levels from DC (kept) | 32.8 s | low level 0.865431 V against 0.866901 V at 30 ns |
| 13 | transfer, tt | ramp of 2 us up and down, 25 ns ceiling | 7.0 s | 0.19 mV off the DC sweep |
| 14 | transfer, tt | ramp of 8 us up and down, 100 ns ceiling | 6.4 s | 0.05 mV off |
| 15 | load and transfer, tt | AC plus 8 us ramps, one way (kept) | 8.1 s, 5.5 s | AC identical, DC within 5 uV and 0.1 uA, transfer 0.05 mV |
| 16 | strobe path, tt | both pads high before the strobe, 16 cycles, 5 ps | 156.5 s | settles to 334.7 ps, baseline 334.71 ps |
| 17 | strobe path, tt | as 16 with the slicers' inputs 45 mV apart | 174.9 s | no gain |
| 18 | strobe path, tt | as 16 with device bypass | 135.1 s | clk0 0.4 ps later; refused |
| 19 | strobe tables, tt | 50 ps ceiling | 77 s for both | coarse delays up to 90 ps off; refused |
| 20 | strobe path, ss_n40C_1v71 | both pads high, 18 cycles, 10 ps | 109.5 s | still 1.7 ps from the end value, not monotonic |
| 21 | strobe path, ss_n40C_1v71 | both drivers at half conductance, 16 cycles, 10 ps | 109.1 s | still 3 ps from the end value |
| 22 | strobe path, tt and ss_n40C_1v71 | 32 cycles, 10 ps | 207.2 s, 215.7 s | clk0 +1.35 ps (tt) and +1.04 ps (ss_n40C_1v71) against 5 ps; 24 cycles with extrapolation within 0.45 ps of 32 |
| 23 | strobe tables, tt | KLU (kept) | 52.4 s, 46.5 s | tables to 4e-20 s |
| 24 | front-end tables, tt | KLU | 14.0 s against 16.6 s | the same tables; not kept, as the gain is within the scatter |
| 25 | whole model bench, tt_025C_1v80 and ss_n40C_1v71 | every kept change | see below | see below |
| 26 | strobe path, tt | as kept, with 106 fF and 71 fF on clk0 and clk180 in place of the slicers, dfe_select and clkdiv | 33.1 s against 144.3 s | clk0 3.05 ps and clk180 2.75 ps later; not kept, as the deck must load the receiver with its own next stages |
| 27 | front-end tables, tt | one DC sweep of a code source driving the bits, in place of 128 operating points | 14.2 s against 16.6 s | the same tables, but most points still needed gmin stepping; not kept |
| 28 | whole model bench, ff_n40C_1v89 | every kept change, against the parent commit run from an export of it | see below | see below |

## Result

Attempt 25 ran `MOSAIC_SPICE_CACHE=off signoff sim signoff/lane.toml model --corner CORNER -j 2` with `--out`
charfe/model/tt_v1 and charfe/model/ssn40_v1 in the scratch folder, on the extracted summing node. CPU is from
characterisation_cpu.json of each run, against the baseline runs named above.

| Deck | tt_025C_1v80 before | after | ss_n40C_1v71 before | after |
|---|---|---|---|---|
| frontend_tables | 17.7 | 16.6 | 14.7 | 14.9 |
| frontend_edges | 129.5 | 38.9 | 142.6 | 35.5 |
| frontend_step | 97.4 | 17.5 | 100.4 | 17.8 |
| frontend_load | 78.9 | 6.9 | 87.2 | 7.7 |
| frontend_transfer | 92.3 | 5.0 | 139.4 | 5.3 |
| strobe_path | 310.6 | 144.3 | 295.1 | 138.0 |
| strobe_coarse | 80.1 | 52.2 | 63.3 | 52.5 |
| strobe_fine | 63.6 | 39.0 | 48.7 | 38.1 |
| these decks | 870.1 | 320.4 | 891.4 | 310.0 |
| whole characterisation | 1446 | 807 | 1488 | 838 |

At ff_n40C_1v89 (attempt 28, `--out` charfe/model/ff_base and charfe/model/ff_v1, one worker each, run side by
side) these decks took 922.5 CPU s before and 375.2 after, and the whole characterisation 1,448 and 878. The
strobe path took 170.7 s there and the front-end tables 41.3 s.

The tables moved as follows.

- The pad's low level is the DC level, 1.47 mV (tt) and 1.44 mV (ss_n40C_1v71) below the old one. The high level,
  the admittance, and the front end's tables are unchanged, and the DC tables agree to 6 uV, 0.2 uA and 0.05 mV.
- The step agrees to 1e-3 of the swing (at the ramp's middle, where the old deck was the one off) and its gain
  to 3e-6.
- The strobe phases are 1.36 ps (clk0) and 1.63 ps (clk180) later at tt, 1.05 ps and 0.94 ps at
  ss_n40C_1v71, and 1.73 ps and 1.93 ps at ff_n40C_1v89. Almost all of it comes from the 10 ps ceiling, the lane
  transient's own, and less than 0.5 ps from the shorter run.
- The strobe tables are unchanged.

The model's own figures (command.log) moved by little. At tt_025C_1v80 the eye height went from 294.97 to
290.84 mV, the timing margin from 0.8230 to 0.8225 UI, the eye width from 0.9888 to 0.9887 UI, fine_even and
fine_odd one code earlier (19 to 18, 22 to 21) with the later strobe, h1 from 13 to 14, and the tail settled
after the same 42,702 UI. At ss_n40C_1v71 the eye height went from 363.81 to 363.66 mV, the timing margin from
0.7924 to 0.7796 UI, the eye width from 0.9574 to 0.9457 UI, vref from 31 to 30, amp from 2 to 1, dlev from 54 to
55, err from 59 to 60, the tail settled after 43,434 UI against 44,756, and the latest exit of the four
adaptations came at 90,732 UI against 73,748. The coarse and fine codes at ss_n40C_1v71 and every other code
are unchanged. At ff_n40C_1v89 the eye height went from 300.57 to 296.20 mV, the timing margin from 0.8113 to
0.8103 UI, fine_even and fine_odd one code earlier (8 to 7, 7 to 6), h1 from 14 to 15, err from 47 to 48, the tail
settled after the same 50,592 UI, and the latest exit came at 79,708 UI against 101,472.

The later strobe accounts for the code and eye moves at tt. The model built from the new tt characterisation
with the old strobe phases put back (plain Python, lane_codes.choose on the saved characterisation) chose every
code as before, with an eye height of 295.58 mV against 294.97 and a timing margin of 0.8225 UI against 0.8230.
The transistor lane was not run, so the model's agreement with it, DR-8 and DR-9 were not measured again.

The aim of about 150 CPU s for these decks is not met. The strobe path is still 140 CPU s alone and the strobe
tables 90 CPU s. About three quarters of the strobe path goes into the five slicers, dfe_select and clkdiv that
load the clocks (attempt 26). The pin capacitances that the strobe tables use in their place put the clocks 3 ps
late, so a cheaper load would need its own check against the real cells at every corner. The strobe path's
receiver settles over about 15 ns after the strobe arrives whatever the state before it (attempts 16, 20 and
21), so fewer cycles would lean harder on the extrapolation.
