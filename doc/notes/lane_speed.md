# Lane transient speed and characterisation time

The lane and model benches are most of a whole `signoff run`. Each of them characterises the blocks at its
corner, and the lane bench then runs the whole transistor lane for 136 PRBS7 bits. We chose the lane deck's
solver settings by a convergence test, made the characterisation decks of one corner run side by side, and
estimated the whole run from the measured costs.

Every figure here is from the schematic (the hand-written cells with estimated wire loads). The lane transient
figures come from plain ngspice runs through `scripts/lane_speed.py` on copies of the header and netlist that
`signoff sim` writes, and the model bench figures from `signoff sim` itself. CPU seconds are those of each ngspice
process (user plus system, from wait4). They were taken on the shared eight-core machine while other engineers
ran their own simulations, and identical 40-bit runs at different hours differed by up to a factor of 1.8, so
CPU is compared only between runs made side by side. Newton iteration counts do not depend on the load, and we
give them where ngspice printed them.

## Lane transient

The deck holds the three DRAM drivers and channels and the whole lane: about 2,000 MOSFETs and 3,437
unknowns, of which 1,386 nodes and 420 inductor currents belong to the three channels. Device evaluation is
about 70 % of the analysis time in ngspice's statistics, so the CPU time follows the number of Newton
iterations, which is about four a time point.

### Convergence test at tt_025C_1v80

We ran the lane with the model's codes at that corner (termination 27, VREF 26, coarse 9, fine 8 and 15, h1 14,
error threshold 44, amplitude 12, pole 0) on the cells as committed at a3c614b, and compared each setting with
the tightest one (reltol 1e-4, max step 2.5 ps). A setting passes when the demultiplexed data and error words
are the same from the first data bit on, and the eye height, eye width and energy lie within 1 % of the
reference. The words before the first data bit hold the start-up of the select and the demultiplexers, and
they differ by one or two bits between settings, so they are not compared.

| Setting | CPU s a bit | Time points | Bit errors | Words off | Eye height | Eye width | Energy | Passes |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-4, max step 2.5 ps (reference) | 19.9 | 49,471 | 0 of 150 | 0 | 302.6 mV | 0.918 UI | 6.692 pJ/bit | yes |
| max step 5 ps (the bench until now) | 11.4 | 25,304 | 0 of 150 | 0 | +0.10 % | +0.01 % | +0.01 % | yes |
| max step 20 ps | 7.2 | 10,290 | 0 of 150 | 0 | +0.57 % | +0.23 % | +0.05 % | yes |
| max step 10 ps (chosen) | 7.5 | 13,157 | 0 of 150 | 0 | +0.68 % | +0.02 % | +0.03 % | yes |
| max step 10 ps, device bypass | 6.8 | 13,159 | 0 of 150 | 0 | -0.16 % | -0.03 % | +0.04 % | yes, fails at ss_n40C_1v71 |
| max step 10 ps, bypass, rshunt 1e12 | 6.2 | 13,157 | 0 of 150 | 0 | -0.12 % | +0.11 % | +0.04 % | yes, fails at ss_n40C_1v71 |

Every setting uses KLU, trapezoidal integration and the 5 ps print step that linearize takes. The first
three rows ran side by side, and so did the two 10 ps rows. A reference with abstol 1e-13, vntol 1e-7 and
chgtol 1e-16 as well found no operating point (timestep too small), so the reference keeps ngspice's absolute
limits. The chosen setting took 54,574 Newton iterations
in all (52,977 in the transient).

Each idea was first screened on 40 bits with raw time points (`scripts/lane_speed.py steps`):

| Setting (max step 20 ps unless given) | Time points | Rejected | Transient iterations | Operating point iterations |
|---|---|---|---|---|
| trapezoidal | 4,401 | 1,038 | 17,444 | 1,597 |
| Gear, order 2 | 4,502 | 1,060 | 17,963 | 1,597 |
| bypass | 4,582 | 1,099 | 18,108 | 4,998 |
| bypass, reltol 2e-3 | 5,484 | 1,392 | 21,305 | 3,136 |
| bypass, trtol 14 | 5,328 | 1,292 | 20,396 | 4,998 |
| bypass, itl4 25 | 4,582 | 1,099 | 18,108 | 4,998 |
| bypass, max step 5 ps | 8,062 | 0 | 28,461 | 4,998 |
| max step 10 ps | 4,192 | 3 | 16,110 | 1,597 |
| bypass, max step 10 ps | 4,192 | 3 | 16,565 | 4,998 |
| reltol 2e-3, max step 10 ps | 4,184 | 0 | 15,776 | 1,985 |
| rshunt 1e12, max step 10 ps | 4,192 | 3 | 15,930 | 3,423 |
| bypass, rshunt 1e12, max step 10 ps | 4,192 | 3 | 16,533 | 632 |

Looser truncation limits (reltol, trtol) let the solver try longer steps, and about a quarter of them are then
rejected, so the run takes more points, not fewer. A 10 ps cap stops the rejections. Below 10 ps the points
grow faster than the iterations a point fall. itl4 changed nothing, so the rejections come from the
truncation error and not from Newton failures. Device bypass lowers the cost of an iteration (14 against
18 ms of load time in the side-by-side pair) but triples the iterations at the operating point.

We chose max step 10 ps without bypass (`SOLVER` in model/lane_bench.py), and later added rshunt=1e12, which keeps a Newton iteration from sending a node of the error threshold DAC out of range at tt_025C_1v80 and left the time points, bits and energy as they were (design notes, Model and lane bench). It gave the same bits and words as
the reference with its figures within 0.7 %. It took 35 % less CPU than the 5 ps setting at tt (runs an hour
apart) and 38 % fewer Newton iterations at ss_n40C_1v71 (below). Bypass was cheaper
at tt but is left out, because at ss_n40C_1v71 it gave a false operating point (below). The target of about
1 CPU s a bit is not met, and the attempts are recorded in the attempts record, Lane transient speed.

### Slow corner

We ran ss_n40C_1v71 on the cells of the working tree at the time (the new threshold DAC ports included), with
that corner's model codes (termination 34, VREF 31, coarse 1, fine 14 and 21, h1 2, error threshold 59,
amplitude 0, pole 1).

| Setting | CPU s a bit | Newton iterations | Bit errors | Words off | Eye height | Eye width | Energy |
|---|---|---|---|---|---|---|---|
| max step 5 ps (the bench until now) | about 12 | 94,952 | 0 of 150 | 0 | 426.3 mV | 0.815 UI | 7.240 pJ/bit |
| max step 10 ps (chosen) | 7.1 | 58,801 | 0 of 150 | 0 | +0.01 % | +0.02 % | -0.02 % |
| max step 10 ps, bypass | no figures | 43,142 | | | | | |
| max step 10 ps, bypass, rshunt 1e12 | no figures | 41,410 | | | | | |

The 5 ps run's CPU comes from the process table (about 31 minutes), because its record was lost when the
bypass run beside it failed. With bypass the operating point converged after true gmin stepping with the bias
cell's `pd_b` at 0.86 V although `pd` is tied low, every bias current wrong and the clocks stopped, so the
200 MHz clock made no edge and the bench failed, as it must. Without bypass the same gmin stepping found
`pd_b` at 1.71 V.

### Bypass after the operating point

SOLVER's `after_op` holds options that are set only once the transient has taken its first step. The control
section stops the run at 1 ps, deletes the stop, sets the options with `option` and resumes, so the operating
point and its gmin stepping are found with the `.options` line alone. ngspice copies a task's options into the
circuit at every resume, which is why the change reaches the transient. tests/test_lane_bench.py checks on an
RC deck that an option set this way changes the time steps and that the saved vectors are written to the end.

We ran the lane on the netlists of `signoff sim` model runs, which hold the summing node as extracted from
its layout and the other blocks as schematics, with the model's codes of those runs (at tt_025C_1v80: termination 27, VREF 34, coarse 8, fine 19 and 22, h1 13, error threshold 48, amplitude
5, pole 12). The reference is reltol 1e-4 with the 10 ps cap, as the 2.5 ps cap would have cost about
45 CPU minutes a corner.

| Setting | Corner | CPU s a bit | Time points | Newton iterations | Load time | Bit errors | Words off | Eye height | Eye width | Energy |
|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-4 (reference) | tt_025C_1v80 | 14.65 | 26,450 | 104,344 | 1,490 s | 0 of 136 | 0 | 287.60 mV | 0.9595 UI | 8.851 pJ/bit |
| bench (`SOLVER`) | tt_025C_1v80 | 7.01 | 12,204 | 54,015 | 697 s | 0 of 136 | 0 | +0.06 % | -0.01 % | +0.04 % |
| bypass after the operating point | tt_025C_1v80 | 6.61 | 12,210 | 54,598 | 617 s | 0 of 136 | 2 | -0.40 % | +0.54 % | +0.00 % |
| bench (`SOLVER`) | ss_n40C_1v71 | 7.65 | 12,199 | 52,673 | 763 s | 0 of 136 | 0 | 385.49 mV | 0.8417 UI | 7.251 pJ/bit |
| bypass after the operating point | ss_n40C_1v71 | 6.23 | 12,205 | 53,049 | 580 s | 0 of 136 | 0 | -2.81 % | +0.06 % | +0.04 % |

The runs went one after another on a machine loaded by other simulations, so the CPU seconds are compared
with care. Iterations and load time are the firmer figures. Bypass cut the load time of a Newton iteration
from 12.9 to 11.3 ms and added 1 % more iterations, for 6 % less CPU at tt_025C_1v80, and from 14.5 to
10.9 ms at ss_n40C_1v71, for 19 % less. At ss_n40C_1v71 the operating point found without bypass was the
right one, and the lane decoded every bit. The ss_n40C_1v71 rows are compared with the bench setting there,
as no reference was run at that corner.

The bench setting kept every data word and error sample of the reference from the first data word on. Bypass
kept every data word but flipped two error samples (bits 86 and 102), and it moved the eye height by -0.4 %
and the width by +0.5 %. Both flipped samples lie in the band of about 163 to 191 mV where the error slicer
returns both ones and zeros, as its threshold sits at the data level, and the summing node's output at those bits
differs by 3 and 7 mV between the two runs. At ss_n40C_1v71 bypass kept every word of the bench setting but
lowered the eye height by 2.8 %. Bypass therefore moves the summing node's waveform by a few millivolts, more
than the 1 % that the bench allows, so `after_op` stays empty and the bench keeps the setting it had.

KLU stays. On a 6-bit deck at tt_025C_1v80 (with the codes of the convergence test above) Sparse took 245
against 182 CPU s, and its load, factor and solve times were all higher. Factor and solve together are about a
tenth of the transient's time with KLU, so no option of the solver itself can gain much.

### What the deck spends its time on

- Saved vectors cost nothing. Simulator.run saves only the 22 written vectors.
- The channels are a third of the unknowns but linear. Factor and solve together take less than a tenth of the
  analysis time.
- The idle blocks (both threshold DACs, three terminations, the VREF ladder and the bias, about 200 MOSFETs
  and 200 resistors) are evaluated at every iteration like the rest. Only bypass skips them.
- The strobe preamble is 16 UI (10 ns) of the 112 ns run of 136 bits. The 16 UI and 6 ns after the data
  (`TAIL_UI` and `TAIL_S`) cover the demultiplexer latency, and they cannot be cut safely. The last word is
  read at 109.9 ns at tt_025C_1v80 and at 111.4 ns at ss_n40C_1v71, 0.6 ns before the end. The same runs cut
  earlier (`scripts/lane_speed.py tails`) keep their decisions and eye, but compare fewer bits: 132 at tt and
  134 at ss_n40C_1v71 when cut by 3 ns, and 132 and 126 when cut by 6 ns, against the 127 of the
  bits-compared rows. Energy rises by 0.2 % to 0.5 % as the idle tail leaves the window. The word boundaries
  move with the divider's start-up phase from corner to corner (alignment shifts of 14 to 26 bits have been
  seen), so the tail keeps the margin it has. A 3 ns cut would save under 3 % of the run.
- The operating point needs gmin stepping because a node is singular at DC: `xlane.xsel.even_sel_n` on the
  committed cells (both of its pass gates can be off before the select flops have a state) and
  `xlane.xdm_err.di` on the working tree's. It costs about 1,600 Newton iterations at tt and 2,100 at
  ss_n40C_1v71, about 3 % of the run.
- The smallest tenth of the time steps fall 350 to 500 ps after each rising edge of clk0 and of clk180, where
  the DQS and DQ edges reach the receiver and the other clock falls. The strobe amplifier output (`ampt`), the
  attenuated strobe and clk400 move fastest there. About 6 % of the steps are the first ones after a corner of
  the PWL control sources. 1 % of the steps are below 1 ps, so no single cell drives the step down.

## Characterisation side by side

`Simulator` in model/ngspice.py holds a pool of ngspice slots, shared with the simulators that `fork` makes
for run folders below its own. `side_by_side({name: function})` runs each function in its own thread with a
simulator in its own folder, and `run_many(decks)` does the same for plain decks, so a block's characterise
function can hand several decks over at once and stay plain. lane_codes.characterise runs the front end (the
tables, then the pad edges, the pad load and the strobe path at the termination code found), the strobe
receiver, the slicer and the summing node this way, with the front end listed first because its chain of
decks is the longest.

- The worker count is `WORKERS = 2` in model/ngspice.py, or the whole number in `MOSAIC_SPICE_WORKERS`. It is
  never taken from the load or the clock. signoff starts up to eight bench runs at once (one a core in its own
  count), and the lane and model benches at four corners are eight of them, so two workers a bench give about
  two processes a core while they all characterise, and leave cores to the other benches once the lane
  transients run alone.
- A free slot goes to the waiting deck of the lowest rank, and among equal ranks to the deck that asked first.
  `side_by_side` ranks its tasks in the order given, below the rank of the simulator it was called on, so a
  waiting front-end deck is served before any waiting deck of the other blocks. A deck that is asked for only
  once its predecessor has finished still waits for the next slot to come free.
- A deck that fails stops the decks still running and refuses the waiting ones. The failure is marked while
  the failing deck still holds its slot, so that no waiting deck can start in between. A task that fails
  outside ngspice (a table that does not parse, for example) stops the batch in the same way.
- The error that fails the bench is the first one that is not a cancellation, raised once every thread has
  ended. It names the deck and its log and carries the last 20 lines of the log, so the bench's stderr shows
  the cause.
- `scripts/lane_speed.py` clears `pool.stop_on_failure` for its solver settings, so a setting that fails is
  recorded and the others run on.
- Each deck's CPU seconds and wall time are kept in `sim.pool.runs`, those of a stopped or timed-out deck
  included. The bench writes them to characterisation_cpu.json in its run folder and prints
  `characterisation_cpu_s` and, as bench `lane`, `lane_cpu_s_per_bit`.

### Model bench at tt_025C_1v80

We ran `signoff sim signoff/lane.toml model --corner tt_025C_1v80` twice with two workers, first with the
slots handed out in the order asked for (run folder build/ci_time/model_tt_fifo_run) and then with the ranked
slots of the final pool (build/ci_time/model_tt). The summing node's tail cell was changed in the tree between
the two runs, so the sumnode decks, the front-end step (which passes through the summing node) and the chosen
codes differ. The front-end, strobe and slicer tables are the same in both runs.

| Run | characterisation_cpu_s | Characterisation wall | Bench wall | Bench CPU | Front-end pad edges start |
|---|---|---|---|---|---|
| first asked, first served | 1,052 | 892 s | 942 s | 1,106 s | 150 s |
| ranked (final) | 1,103 | 792 s | 841 s | 1,158 s | 24 s |

Bench wall and CPU are those of the whole `signoff sim` process (GNU time), and the difference from the
characterisation is the model's code choice and start-up (about 50 s of wall and 55 CPU s in both runs). In
the first run the pad edges deck queued behind the sixteen summing-node tail decks. With the ranked slots the
front end's chain starts at once, and from 347 s on the strobe path deck runs alone, so the characterisation's
wall time is now the front end's own chain (768 CPU s) plus about 24 s. Both runs printed every figure of the
bench. The first run missed tail_adaptation (69,370 UI against at most 65,536) on the earlier tail cell, and
the ranked run met both rows (tail_adaptation 51,052 UI, timing_margin 0.816 UI).

The pool's own cases are in tests/test_ngspice.py: two real decks side by side in both orders, a failing deck
that stops a long one and keeps both decks' times, a deck over its time limit, a task that fails outside
ngspice, waiting decks refused with one worker, `stop_on_failure` cleared, the log tail in the error, the
ranked order of a free slot, slot bounds with nested batches and the worker count. They pass together with
tests/test_lane_bench.py and tests/test_strobe.py (51 cases, the strobe tables simulated at tt_025C_1v80).

The characterisation decks in CPU seconds:

| Deck | tt_025C_1v80, plain ngspice | ss_n40C_1v71, plain ngspice | tt_025C_1v80, `signoff sim` (ranked) |
|---|---|---|---|
| frontend_tables | 16 | 19 | 15 |
| frontend_edges | 147 | 156 | 106 |
| frontend_load | 222 | 310 | 285 |
| strobe_path | 377 | 390 | 363 |
| strobe_coarse | 74 | 66 | 59 |
| strobe_fine | 74 | 97 | 45 |
| slicer_sampling | 28 | 23 | 21 |
| slicer_threshold_gain | 13 | 13 | 10 |
| slicer_clk_to_q | 4 | 6 | 4 |
| sumnode_static | 3 | 6 | 2 |
| sumnode_tail, 16 decks | 174 (7 to 13 each) | 230 (12 to 17 each) | 194 (7 to 15 each) |
| all | 1,132 | 1,315 | 1,103 |

The two plain runs used `scripts/lane_speed.py characterise`, the tt one with two workers and 1,140 s of wall
time, the ss_n40C_1v71 one with one worker.

## Whole run

`scripts/lane_speed.py estimate` adds up the runs that signoff makes for the rows and schedules them as signoff
does. Up to eight bench runs go at once in the order of the rows, every process runs at full speed until
there are more processes than cores, and the planted faults come after everything else, each with two of the
eight bench slots. The estimate takes the measured characterisation and lane figures above (the larger of the
two corners for ss_125C_1v71 and ff_n40C_1v89), 11 CPU s for the model's code choice, and the planned costs of
the benches not built yet: 40 s an offset sample, 1 minute a corner of termination and 2 minutes of logic. A
row with samples and no corners runs at the typical corner only, so the 20 offset samples run once. The flow
bench of the logic rows is not counted, because it has no planned cost.

| Case | CPU minutes | Wall on eight cores | Wall on two cores |
|---|---|---|---|
| faults on a model row, termination and logic | 355 | 70 minutes | 192 minutes |
| faults on offset, termination and logic | 283 | 47 minutes | 146 minutes |
| the same, with the offset samples at every corner | 363 | 67 minutes | 206 minutes |

In the second case the lane bench takes 159 CPU minutes (85 of them characterisation and 74 lane transient),
the model bench 85, the offset bench 13, the faults 19 and the rest 6. The lane bench at one corner runs for
about 40 minutes of wall time, which is the longest single run.

The estimate was not run again for the ranked slots. They change no CPU figure, and the characterisation at
tt_025C_1v80 through `signoff sim` (1,052 and 1,103 CPU s) is close to the 1,132 CPU s the estimate takes. They
shorten the characterisation of a lane or model bench at one corner by about 100 s of wall time.

The run fits neither 200 CPU minutes nor 60 minutes on eight cores with today's characterisation, which runs
twice at each corner. With the lane transient as it is and the faults on short benches, 200 CPU minutes need
the characterisation at about 11 CPU minutes a corner, half of today's. A fault on a model row reruns the
characterisation at four corners (85 CPU minutes alone), and then it must be near 8.

## Not done

- No reltol 1e-4 reference was run at ss_n40C_1v71, where bypass after the operating point was compared with
  the bench setting only.
- Bypass after the operating point was run at tt_025C_1v80 and ss_n40C_1v71 only, on the model's codes and not
  on the codes that the logic run merges in.
- The preamble was not shortened. It is 9 % of the run, and a shorter one changes the clocks' start-up ahead
  of the first data bit.
- The linearize step stays at 5 ps. It was not varied, but it is finer than the 9 ps mean step of the chosen
  setting.
- ff_n40C_1v89 and ss_125C_1v71 were not run at the chosen setting, and no setting was run at tt on the
  working tree's cells.
- rshunt was tried at ss_n40C_1v71 only together with bypass.
- No whole `signoff run` was made, so the whole-run figures are an estimate. The lane bench was not run
  through `signoff sim` with the final pool, and the model bench ran at tt_025C_1v80 only.
- The front end's pad edges, pad load and strobe path decks depend only on the termination code, and
  edges_and_step now runs them side by side once the tables have found that code. Its effect on a corner's
  wall time (about 560 s expected on two workers, against the 790 s measured) was not measured before the whole
  run.
- The characterisation CPU was not reduced. It is about 18 CPU minutes a corner against the 11 that the whole
  run needs, and it still runs twice at each corner (model and lane benches).
