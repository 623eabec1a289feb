# Offset bench

The offset bench (`offset`, benches/blocks/offset.sp with benches/blocks/offset.py) runs the logic's trim
search on all five slicers at once, with the kit's mismatch, and then measures what is left of each slicer's
offset at the slicer input. It gives the rows slicer_offset (offset.trimmed_mv, at most 12 mV) and
slicer_offset_untrimmed (offset.untrimmed_mv, stretch). A second bench (`offset_path`, `make offset-path`)
runs the same search once without mismatch through dfe_select's forced selection and the demultiplexers of
the whole lane (DR-2, DR-3).

## Bench

The DC path is the lane's in calibration. The DRAM's pull-down is off, as in a continuous all-ones read, and
the termination is off (en_b high), so the pad settles at attenuated VREF through the attenuator's series leg.
The attenuator's shunt leg is open (cal high), the VREF ladder sits at code 26 (the model's choice at
tt_025C_1v80) and the preamp's inputs are shorted by its own cal switch. The tail DAC is idle (amplitude 0, a
static decision), and both threshold DACs sit at code 0 with their common-mode sense on the summing node. The
five slicers are wired as in cells/lane.spice, and each output carries an estimated 5 fF for the dfe_select
input (the slicer's own benches assume 8 fF). clk0 and clk180 run at 800 MHz from 40 ps pulse sources through
two kit inverters each (2/1 µm, then 8/4 µm), with the lane's wire estimates on both clocks.

The trim bits are DC sources. The search changes them with `alter` between transients inside one ngspice
run, and each step's transient starts from a fresh operating point, so the trim ladders are settled at the
first edge. A run is one mismatch sample, and the mismatch stays the same across the steps. We checked this once
with alterparam and reset too: the summing node's differential read the same before and after reset, and
differed between samples. A seed gave the same sample after the preamp's and the tail pole's values changed
(Results), but a cell that gains or loses a device may give another sample for the same seed.

| Printed | Meaning |
|---|---|
| trimmed_mv | worst of the five residual offsets after the search, at the slicer input (row slicer_offset) |
| untrimmed_mv | worst of the five offsets at code 100000, at the slicer input (row slicer_offset_untrimmed) |
| residual_S_mv, untrimmed_S_mv | the same for slicer S (ep, em, op, om, err) |
| search*J*\_S_code, search*J*\_S_votes | code tried at step J, and the decision there (1 for outp = 1) |
| final_S_code | code kept by the search |
| sweep_gain | share of the drive that reaches the slicer input |
| sweep*N*\_mv, sweep*N*\_S | staircase level and each slicer's decision there |
| fallback_S_low_mv, fallback_S_high_mv | threshold bracket from the fallback search, where the staircase does not bracket |

## Search

The search is the logic's (dq_offset_cal), with one decision a step. Six steps of successive approximation
from the MSB start at 100000, and a bit is cleared when the decision is outp = 1, since a higher code pushes
the decision towards outp = 1. The code tried in the sixth step is kept. The logic's seventh step compares the
share of ones at the last code with its neighbour's and keeps the one nearer half, the last one on a tie.
With one decision a step both shares are 0 or 1, so it always ties, and the bench leaves it out.

Each step is a transient of 1.5 ns from a fresh operating point, and the five latches are read side by side
0.8 ns after their first edge. The logic counts 256 samples a step, and searches one slicer at a time with the
others at their own codes. Here all five search together.

## Offset at the slicer input

The sixth step's transient runs on with the trims at their final codes. Two 10 kΩ kit resistors drive a
differential current into the summing node, and the control steps that drive 0.95 ns after each clk0 edge,
between the clk180 sample and the next clk0 sample. The slicer-input differential x steps through −3, −2,
−1, 0, 1, 2 and 3 mV, one level a clock period, and every slicer decides once at each. The lowest level also
lets the trim gates take up the kickback of the first cycles, and the level at zero keeps the later levels at
the cycles where the staircase was compared with the earlier bench (attempts 10 and 11 in the record Offset
bench CPU time).

The drive for a level assumes a share of 0.033 of the drive at the slicer input. An operating point with a
DC drive at the end of the run, against the transient's own operating point at zero drive, gives the
measured share (about 0.033 at tt_025C_1v80, up to 0.035 at ss_n40C_1v71), and the levels are printed
scaled by it. The slicers draw no DC input current in reset, so that share also holds at the sampling edges.

x = 0 is the calibration condition itself: preamp inputs shorted, thresholds at code 0. A slicer's offset at
the slicer input is the x at which its decision turns from outp = 0 to outp = 1. It therefore holds the preamp's
and the Gm pair's offsets as the slicer sees them, the code-0 offset of its threshold DAC and its own offset,
which is what the trim must cancel.

- **trimmed_mv.** Each slicer's threshold lies between the last level that decides 0 and the next level. Its
  residual is the larger magnitude of the two, a bound with 1 mV resolution. A slicer that the staircase does
  not bracket gets a binary search of x over 32 mV beyond the staircase, on the side where it decided alike,
  six steps of one decision a clock period (0.5 mV). Its drive steps 0.95 ns after the slicer's own edge.
- **untrimmed_mv.** The threshold at 100000 is the middle of the final code's bracket moved back by the code
  distance in design steps of 1.5 mV: T(32) = T(c) + (c − 32) × 1.5 mV. It is an estimate, since the trim step
  varies with the code and the sample. The cell's step is 1.50 mV around 100000 and 1.54 to 1.67 mV on
  average over the whole range (slicer_threshold, no mismatch), so a large untrimmed offset may read up to
  10 % low.

## Path run

`make offset-path` runs bench offset_path once at tt_025C_1v80 without mismatch. It instantiates cells/lane.spice
as it stands, with the DRAM's DQ driver idle, both strobe legs toggling from the DRAM model through the channel,
cal and en_b high, h1, dLev and the tail amplitude at zero, and the strobe, VREF and termination codes of the
table below. Each step is one transient from a fresh operating point. The 200 MHz clock's first edge comes 10
to 11.5 ns after the strobe starts, so each step runs 30.5 ns and reads the word taken after the fourth edge,
which holds decisions from a running clock only. One pass forces ep and op (cal_force0, cal_force2) and
reads the error demultiplexer beside them, and a second pass forces em and om (cal_force1, cal_force3). The
search is the logic's, on the count of ones in the word (two of four leave a bit set).

| Code | Value |
|---|---|
| VREF | 26 |
| strobe termination | 27 |
| strobe coarse, fine even, fine odd | 8, 16, 16 |
| tail pole | 8 |

It passes when every slicer's search is bracketed (the final code and a neighbour were seen on opposite sides
of half) and every code lies within one of 100000, so that calibration trims in less than one step. It also
prints the mean voltage across the preamp's calibration short in every step (DR-2).

## Results

### Bench as it stands

These figures have the summing node extracted from its layout and every other cell schematic, with the
kit's mismatch on signoff's seeds (`signoff sim signoff/lane.toml offset --corner tt_025C_1v80 --samples 3
-j 1`, cells of commit 213e358). The earlier bench of that commit (two decisions a step, the seventh step,
eleven sweep levels) ran the same samples for comparison, and its figures are in parentheses.

| Sample | trimmed_mv | untrimmed_mv | Final codes (ep, em, op, om, err) | sweep_gain |
|---|---|---|---|---|
| 1 | 2.0 (1.0) | 17.0 (16.75) | 23, 31, 43, 41, 25 (23, 31, 43, 40, 25) | 0.0331 |
| 2 | 2.0 (1.5) | 17.0 (16.75) | 21, 33, 37, 25, 39 (21, 33, 37, 24, 39) | 0.0331 |
| 3 | 2.03 (1.0) | 11.98 (11.75) | 23, 25, 29, 33, 39 (24, 25, 29, 33, 39) | 0.0335 |

Both figures lie within one trim step (1.5 mV) of the earlier bench's in every sample. Three of the fifteen
searches ended one code away, each where a first decision lay within about one step of its threshold. The
residuals also read higher because the staircase resolves 1 mV, where the earlier sweep resolved 0.5 mV. No
sample needed the fallback search.

At ss_n40C_1v71 (`--corner ss_n40C_1v71 --samples 2`), samples 1 and 2 gave trimmed_mv 2.09 and 2.09 and
untrimmed_mv 21.07 and 21.98, with sweep_gain 0.0344 and no fallback search. The earlier bench was not run
there on these cells.

### Earlier bench

All figures are schematic (hand-written cells with estimated wire loads) and come from `signoff sim` of bench
offset at tt_025C_1v80 with the kit's mismatch, samples 1 to 20 (signoff's seeds), `-j 1`. The run used the
cells of commit 793a4e4 with the preamp and tail pole as they stood in the working tree at 13:17 UTC. Both
changed values during the run (the preamp's degeneration capacitor, the tail pole's capacitors and
segments). Samples 1 and 2 run again on the changed cells at 14:06 UTC gave trimmed_mv within 0.5 mV and
untrimmed_mv within 1 mV of the first run (trimmed_mv 1.5 and 2.5 against 1.5 and 2.0, untrimmed_mv 21.75
and 26.75 against 22.75 and 26.75), with final codes up to two apart. Samples 3 to 20 were not run again.

| Figure (20 samples) | Value |
|---|---|
| trimmed_mv, worst sample (row limit 12 mV) | 4.0 (sample 12, slicers ep and om) |
| trimmed_mv, every sample | 1.0 to 4.0 |
| residual of the 100 slicers | 0.5 (38), 1.0 (35), 1.5 (17), 2.0 (6), 2.5 (1), 3.0 (1), 4.0 (2) |
| untrimmed_mv, worst sample | 37.25 (sample 3, slicer om at code 7) |
| untrimmed_mv, every sample | 8.25 to 37.25 |
| final codes | 7 to 53 |
| sweep_gain | 0.0328 to 0.0337 |
| samples that needed the fallback search | 0 |

Every sample meets the 12 mV limit with 8 mV to spare. The three residuals above 2.5 mV are the search's
first-decision error (below). In sample 12, ep and om ended at code 25 after code 26 had given two ones of
two, while the sweep then put the threshold at code 25 between 2.5 and 4 mV, so code 26 would have left
about 1 to 2.5 mV. In sample 14, op kept code 35 on a tie with code 34 and sits between −3 and −1.5 mV.

The worst untrimmed slicer (om of sample 3, code 7) has about 12 mV of trim range left, since the cell reaches
+53.2 mV at code 0 at tt_025C_1v80 (slicer note).

Earlier runs of the same bench, on the slicer and threshold DAC of commit f5f3ccd with the preamp and tail
pole of the working tree at 11:27, gave these figures (`signoff sim` at each corner, samples 1 to 4 at
tt_025C_1v80 and 1 and 2 elsewhere). Of these, only the run without mismatch at tt_025C_1v80 was
repeated on today's cells (below).

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| trimmed_mv, worst sample | 1.5 (4 samples) | 2.5 (2) | 2.0 (2) | 2.0 (2) |
| untrimmed_mv, worst sample | 37.25 (4 samples) | 29.25 (2) | 33.75 (2) | 23.25 (2) |
| trimmed_mv, no mismatch | 2.5 | 2.5 | 2.0 | 2.5 |
| untrimmed_mv, no mismatch | 0.75 | 0.75 | 0.25 | 0.75 |
| final codes, no mismatch | 31 (all five) | 31 (all five) | 31 (all five) | 31 (all five) |

A run without mismatch on the cells as they stood at 14:03 UTC (`signoff sim`, tt_025C_1v80, `--samples 0`)
ended at code 31 for all five slicers with trimmed_mv 2.5, untrimmed_mv 0.75 and sweep_gain 0.0333, the same
as the earlier run at that corner, in 101 CPU s.

### Path run

`make offset-path` on the cells of commit 6414b04 (`signoff sim` of bench offset_path at tt_025C_1v80, one
ngspice process, record in doc/review/offset_path.tt_025C_1v80.txt, figures in the run's command.log) ended at
code 31 for all five slicers, every search bracketed, none trimmed by more than one step (path_beyond_one_step
0, path_not_bracketed 0). It took 4613 CPU s, with a whole CI run beside it for most of that time. DR-2 and
DR-3 are met on today's cells.

On the cells of commit 72c5e29, before the search gained its seventh step, the path run ended at codes 31
(ep, em, op, om) and 32 (err), each search bracketed, so no slicer was trimmed by more than one step. The offset
bench without mismatch on the same cells ended at 31 for all five. The voltage across the preamp's short
stayed between 0.35 and 6 µV over the twelve steps, and the pad sat at 0.378 V against VREF at 0.380 V. That run
took 3102 CPU s (`signoff sim` of bench offset_path at tt_025C_1v80).

## CPU time

| Run | CPU a sample | Wall time |
|---|---|---|
| this bench, samples 1 to 3 at tt_025C_1v80, summing node extracted | 75.6, 64.7 and 73.6 s | 3 min 43 s for the three |
| this bench, samples 1 and 2 at ss_n40C_1v71, summing node extracted | 94.8 and 108.3 s | 3 min 37 s for the two |
| earlier bench, samples 1 to 3 at tt_025C_1v80, summing node extracted | 126.9, about 139 and 152.0 s | 7 min 7 s for the three |
| earlier bench, 20 samples at tt_025C_1v80, schematic | 92.5 to 161.3 s, 126 s on average | 42 min 26 s for the 20, load average 5 to 14 |

CPU is the ngspice process's own user and system time, read from /proc once a second, while the machine's
load average stood between 5 and 10 (for the 20-sample run, user and system time of `signoff sim -j 1`
under `/usr/bin/time`). The same deck of sample 2 took 58.4 s in another run, so a sample's figure moves by
about 10 % with the load. The bench takes half the time of the earlier one, and twice the 30 s a sample asked
for with the summing node extracted. signoff runs a row's samples at the typical corner only, so CI runs 20
samples at tt_025C_1v80, about 24 CPU minutes.

Where the time goes (tt_025C_1v80, one sample):

- Reading and expanding the netlist takes about 6 s.
- Seven operating points (one for each search step and one for the gain) take 354 Newton iterations each
  with device bypass, against 548 without it. The bias cell's loop needs gmin stepping.
- The five 1.5 ns step transients and the last step's 10.3 ns with the staircase take about 320 iterations a
  clock cycle, about four a time point at every clock edge and latch decision.
- One iteration costs 8 to 11 ms on the shared machine.

A fallback search adds six clock periods a slicer, about 20 s. The bench's `minutes = 30` bounds one sample
in a loaded whole run: a sample takes about 75 s alone and about 3 min if every slicer needs the fallback
search, and a bench gets about a third of a core beside the lanes.

What was tried to shorten it is kept in the attempts record Offset bench CPU time.

## Design failures

- In ngspice's control language `>` and `<` redirect output even inside `let`, so a comparison wrote a file
  and returned the left operand. The deck uses `gt`, `lt` and `ge`.
- `compose` with negative values summed them. The staircase levels are built with `vector()` and indexed
  assignments.
- Vectors made with `let` inside an analysis plot are lost with `destroy all`, and a length-1 vector can't be
  indexed. Everything kept between steps lives in vectors of length 2 or more made before the first analysis.
- `delete all` after a `stop` breakpoint also removed the `save` list, so the next transient kept every node.
  The deck saves again after each delete.
- Reading the summing node's differential at each sampling edge gave ±0.3 mV from cycle to cycle, because the
  other phase's slicers reset at the same moment. The sweep's scale comes from two operating points instead.
- The first sweep started at −1 mV with two settling levels and missed slicers whose threshold at their final
  code lay below −1 mV. The fallback search then cost about 60 CPU s a slicer. The staircase now starts at
  −3 mV, and the settling level is the lowest level itself.
- The threshold DAC gained sense_p and sense_n while the bench was being built, and the corner runs against the
  old instance lines stopped with "Too few parameters for subcircuit". The bench now follows cells/lane.spice.
- With the threshold DACs' common-mode loops in the bench, dynamic gmin stepping failed at ff_n40C_1v89 and
  ss_n40C_1v71, and in the true gmin stepping that followed a resistor's voltage coefficient overflowed ("out
  of range for ^"), which voids the run. A 1 TΩ shunt on every node (`rshunt`) lets dynamic gmin stepping
  converge at both corners.
- The post script skipped a line such as `sweep_gain =` with nothing after it (an early deck's expression
  error left one) and took a sweep cut short after its seventh level as bracketed. It now fails on any
  `name =` line without exactly one finite number, on a staircase not numbered as the deck's, and on a missing
  sweep_gain or one outside 0.01 to 0.1.
- A `stop when time > t` stays true once it is met, so `resume` stopped again at the next time point. The deck
  deletes the stop, and saves again, before it sets the next one.
- An `op` after a transient paused at a time breakpoint stopped with "time: no such node", which voids the run.
  The deck deletes every breakpoint before the gain's operating point.
- A search in one transient with the clock resting between steps read the gain 5 % low in a 0.6 ns quiet
  stretch, because the summing node's differential settles with a tail of more than 1 ns. The gain comes from
  an operating point again.
- The fallback search first started at x = 0 and moved up to 16 mV at a time. The summing node reaches only
  about 88 % of a step by the next sample, so its bracket lay up to 1 mV from the staircase's. It now searches
  only beyond the staircase, on the side where the slicer decided alike.
- After the staircase lost levels, runs whose post script still expected the old count gave no figures, as
  they should. The count is one constant in offset.py, beside stair_last in the deck.

## Not done

- The search reads its first decision after an operating point, while the logic reads 256 in steady
  operation. Without mismatch every search ends at code 31, at every corner run, while the sweep then
  puts the threshold at code 31 between 1.5 and 2.5 mV, so in steady state code 32 would have been kept. On
  the cell of commit 72c5e29 a long run showed why: the trim gates moved 2.3 mV (about 0.45 mV at the input)
  over the first four cycles as they took up kickback, and the threshold DAC outputs drifted by about 0.2 mV
  with a 40 ns time constant. The residual is measured at the found codes, so this error is inside
  trimmed_mv. In the 20-sample run of the earlier bench it left 3.0 to 4.0 mV in three of the 100 slicers,
  against 0.5 to 2.5 mV in the others. A decision this close to its threshold also turns with the numerics
  (time-step ceiling, operating-point method), so two benches that search alike can end one or two codes
  apart on the same sample.
- The five searches run together, so each slicer sees the others' kickback at their trial codes rather than at
  their final codes. In one sample a slicer's decision at a fixed code changed when the other four codes did.
- The threshold DAC's common-mode loop settles in about 1 µs. Every step starts from an operating point, so
  the loop holds the summing node's DC common mode, not its common mode while clocked.
- The untrimmed figure uses the design step of 1.5 mV, not a measured one.
- CI runs 20 samples at tt_025C_1v80 only. The other corners were run with two samples each, on the cells
  of commit f5f3ccd, and not again.
- Samples 3 to 20 were not rerun on the preamp and tail pole values that changed during the run.
- The slicer outputs are loaded with 5 fF for the dfe_select input, while the slicer's own benches assume
  8 fF. The 20 samples were run with 5 fF and the load was left as it is.
- CPU time is not within the 30 s a sample asked for with the summing node extracted (above), nor the 20 s
  of R3-7.
- The bench as it stands ran samples 1 to 3 at tt_025C_1v80 and 1 and 2 at ss_n40C_1v71. The 20 samples
  and the other corners were not run again.
- No sample of the bench as it stands needed the fallback search. It was checked once with the staircase's
  levels scaled down twenty times (plain ngspice, the deck of sample 1 at tt_025C_1v80): four slicers took it,
  and each ended with a 0.5 mV bracket on the side the staircase showed, in 164 CPU s for the run.

## Findings in other blocks

- slicer: without mismatch the steady-state threshold at trim 100000 is +0.25 to +0.75 mV at every corner run
  (estimated from code 31), but the first two decisions after an operating point read it below zero. The
  first cycles and steady operation differ by about 1 mV.
- slicer: on the cell of commit 72c5e29 the trim gates took up kickback over about four cycles, worth about
  0.45 mV at the input (tt). The reworked cell has the same trim gate capacitors (4×4 µm MIM) and ladders, so
  this likely still holds. A larger capacitor on trim_g and trim_h would shorten it.
- slicer: the worst sample at tt_025C_1v80 ended at code 7 (37.25 mV by the estimate above), about 12 mV from
  the end of the range there. At ss_n40C_1v71 the whole range is only +49.1 / −47.8 mV.
