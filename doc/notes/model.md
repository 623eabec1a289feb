# Bit-by-bit lane model

model/lane_model.py models one DQ lane at one corner, bit by bit, from the block characterisation that the
model bench runs at the same corner. The pad waveform comes from the switched driver and the channel
(model/pad.py), the front end's step response and DC transfer carry it to the slicer input, and the
speculative DFE with the realised IIR tail, the slicers' real thresholds and the logic's adaptation rules act
on samples taken where the transistor slicers sample. The eye scan chooses the strobe and VREF codes, and the
timing margin is an estimate at 1e-12 from a stated noise and jitter. Everything is numpy and scipy, and every
run takes fixed seeds.

## Signal path

The pad waveform at the attenuator input is `PadModel.waveform` (model/pad.py, described in the channel note).
The bench driver's conductance and our pad's measured admittance are solved together on the channel's SPICE
network, so the echoes and the slow tail follow the driver's state. The far end is then carried through the
pad cell's measured transfer to the attenuator input, mapped onto the transistor levels v_low and v_high (the
pad's operating points with the driver on and off, as the line's own levels are), and bent by the pad's
measured DC current between them.

The front end is its step response S from the pad to the slicer input, measured from the middle of a 20 ps
ramp, followed by its DC transfer:

    y(t) = F( G v(t0) + integral S(t - u) dv(u) - G VREF_pad )

with G = S(inf), VREF_pad = vref_v[code] / attenuation, and F the measured DC curve of the front end against
its linear prediction (`Lane.compress`, identity when none is given). The linear part is one convolution on a
grid of UI/128. A bit list that repeats a PRBS period is taken in its steady state, so one period is computed
and every rotation of it shares the result. Without a switched-line pad (the synthetic lanes of the tests)
the pad is the superposition of the rising and falling edge responses, as before.

The tail at the slicer input is

    y_eq(n) = y(n) - sum_{k=2..41} (amp / 63) t_k(pole) d(n - k),    d = +1 / -1

where t_2 .. t_12 are the realised samples from the summing-node characterisation at amp = 63, continued
geometrically with the ratio t_12/t_11 (clipped to 0.98). The selected data slicer decides
d(n) = sign(y_eq(n) - h1 d(n-1)). Thresholds are the slicer's threshold gain times its DAC's output:
h1 = g (h1_0 + code x step_h1), and the error slicer's g (err_0 + code x step_err) at the one code that the
logic sets, dLev plus 0.6 of the h1 code rounded (`error_code`, as rtl/dq_pkg.sv has it).

## Sampling instants

The clk0 sample of a bit falls at

    t_even = t_ref + coarse_delay_s[c] + fine_even_s[f] + sampling_delay_s

after the bit's launch, and clk180 adds `clk180_skew_s` and uses `fine_odd_s`. t_ref and the skew come from the
strobe path of the characterisation: the two strobe legs driven through the channel, pads, terminations and
attenuators into strobe_rx at codes 0, with the lane's clock loads (five slicers, dfe_select, the divider and
the wires), at the lane transient's 10 ps step ceiling. The run lasts 24 cycles. The receiver's input coupling
is still settling geometrically at the end at the cold corner, so the last nine clk0 and clk180 edges are
averaged in three groups of three and the group means extrapolated to their limit. Each phase is placed in the
period nearest the estimate from the pad edges' crossing and the receiver's tables. The tables then add the coarse
and fine steps. A clock edge may take the bit after or before its own, so the codes carry a `shift`.

## Terms

The terms below were found on the tt lane. Their sizes come from plain ngspice runs at tt_025C_1v80 of the
schematic, outside signoff, with the header and netlist of a `signoff sim` model run: the front end alone
with PRBS7 (driver, channel, pad and front end, tail idle), and two whole transistor lanes of 150 bits (lane 1
at the codes of the model before these terms, lane 2 at the codes of this model before its last adaptation
rules). The cells of other blocks changed between these runs.

| Term | Taken from | Size without it (tt) |
|---|---|---|
| pad waveform of the switched driver and the channel, not superposed edges | driver law, channel SPICE network, measured pad admittance | pad 87 mV low on average, 160 mV at worst; slicer input 43 mV low on average |
| the channel's SPICE network, not the distributed model | model/channel.py | pad eye 1.2 % lower |
| pad cell transfer to the attenuator input | AC run of the pad and front end | pad waveform about 10 ps early |
| termination's DC nonlinearity between the levels | DC table of the pad (a slow ramp) | pad eye centre 5.5 mV off (DR-9 asks 5 mV) |
| front-end step timed from the middle of its ramp | the step run itself | 10 ps late at the slicer input |
| front-end compression | DC table of the front end (a slow ramp) | 0.5 mV in the middle of the swing, 3 mV at the low level |
| slicer threshold gain and DAC offsets | slicer and threshold DAC runs | h1 and dLev 9 % small |
| error slicer's one code | the logic's rounding | up to 0.5 error code (2 mV) |
| strobe arrival through the real strobe legs | strobe path run | clocks 105 ps late |
| the lane's clock loads on clk0 and clk180 | strobe path run | clocks 36 ps (clk0) and 18 ps (clk180) early |
| summing node's offset counted once | the front end's measured offset | none on the schematic (4 nV) |
| threshold DACs settling after each code and pattern change | the front end's settling decks | none on the present cells: the same final codes and settle times over four seeds (the lane bench's tt_025C_1v80 characterisation of the cells of commit 68b6975) |

Terms left out, with their estimated size:

| Term | Estimated size | What would take it in |
|---|---|---|
| slicer kickback on the summing node | the five slicers pull the differential input 15 to 25 mV toward zero and the common mode 30 mV up, from 100 to 200 ps after each clock edge, which is where they sample; the transistor eye at the sampling instants is 261 mV against 294 mV at its best phase (the `signoff sim` lane), while the model's 292 mV is within 1 % of that best, so the dip is nearly all of the 11.9 % | a characterisation of the summing node loaded by its five clocked slicers, which also says how much of the dip the slicers' decisions see |
| DAC switching instant | the tail table takes d_full at the latest crossing that bench dfe_select_timing gives for the corner's supply (731 ps at 1.71 V, 559 ps at 1.80 V, 427 ps at 1.89 V); the `signoff sim` lane read 508 ps at tt on older cells | a crossing per corner rather than per supply |
| front end's dynamic residual | h0 and h1 of the transistors differ from the model's by −7 and −4 mV at lane 2's instants and +5 and +3 mV at lane 1's, which sit 80 ps earlier; the transistor eye is 10 ps earlier | a front-end step with the real slicer loads instead of 95 fF |
| slicer threshold against the summing node's common mode (R3-3) | 111 mV over 0.40 to 0.50 V at 0.3 V of threshold (slicer bench) | thr_dac references on a replica of the common mode |
| strobe start-up | the clock phase moves about 115 ps over the first 20 cycles of the lane run (its preamble is 16 UI) while the model takes the settled phase | a longer preamble in the lane bench, or the first bits left out |
| driver and termination nonlinearity in the dynamics | about 2 mV at the pad, after the DC bend | a load model per level |

## Adaptation

`adapt` runs the adaptation as the logic runs it (rtl/dq_adapt.sv and dq_vote.sv), on the lane sampled at fixed
strobe and VREF codes with 1 mV rms Gaussian noise and 8 ps rms Gaussian strobe jitter on every sample. The
logic sees four error samples a 200 MHz word (one every 2 UI, on clk0), a quarter of them on the chosen
pattern, and a code change reaches the lane three words after the word whose votes moved it. Each threshold DAC
moves first-order to a new code with the time constants of its corner's settling decks, up or down, and a
word's samples are taken 1 to 8 UI after its codes.

These are the rules that the logic implements. The rows marked as changed differ from the first cut of
rtl/dq_adapt.sv.

| Rule | Value |
|---|---|
| start | dLev 64, h1 32, amplitude 32, pole 8 |
| warm-up before the first vote | 13 words |
| acquisition pattern | d(n) = 1 with d(n−1) = +1 and −1 in turn, changing every 16 words |
| votes passed over after the error threshold changes | 3 words, so the first voted samples are taken 15 ns after the change (about 10.6 ns in the logic) |
| acquisition votes | dLev e(n), h1 e(n) d(n−1); steps from 8 (dLev) and 4 (h1) codes, halved on each reversal, then blocks of 16 doubling to 64 votes on each reversal |
| acquisition ends | at a pattern change when dLev and h1 both step by one code and have each stood still for two blocks or reversed twice at 64 votes; at the latest after 2,048 words (16,384 UI) |
| tail pattern | d(n) = d(n−1) = 1 |
| tail votes | dLev e(n), amplitude e(n) d(n−2), pole e(n) sign(sum W_m d(n−3−m)); one code a step |
| tail blocks | 16 doubling to 512 votes on each reversal, and (changed) on each block whose sum stays inside the dead zone, for the amplitude and the pole |
| dead zone | a code moves when the block's sum reaches 9, 12, 17, 23, 33 or 46 votes for blocks of 16 to 512, the first whole number above 2 sqrt(N) |
| pole vote of zero | when the weighted sum is zero, or (changed) while the amplitude is below 2 codes |
| pole weights | W_m, 24 taps of 3 bits: the realised tail of the current pole code filtered by itself normalised, scaled so the largest is 7 (`pole_weights`) |
| pole freeze | after two reversals at 512 votes, or (changed) after two blocks in a row inside the dead zone at 512 votes |
| tail exit | when neither the amplitude nor the pole has moved for 3 x 512 votes, or (changed) after 16,384 words (131,072 UI) in the tail, whichever comes first; both then hold, and adapt() returns which rule ended the tail as tail_limited |
| refinement (changed) | after the tail exit, dLev and h1 again with the pattern alternating every 16 words, one code a step in blocks of 64 votes, until both have stood still for two blocks or reversed twice, at the latest after 2,048 words |
| end | at the end of the refinement every code holds and the phase ends normally |

The refinement is there because h1 is acquired under the mid-code tail, which at tt is eight times the
channel's own. With h1 held from the acquisition, eight runs at tt ended with h1 between 9 and 19 and dLev
between 36 and 43, the sum dLev + 0.6 h1 always right and the split between them not; with the refinement the
DR-6 run ends with h1 within three codes over the 32 runs of each corner (9 to 10 at tt). The refinement's blocks are 64 votes from the start, because a block
of 16 spans barely one pattern, and with only one pattern's votes decisive its sum can stay inside the dead
zone and end the refinement at once. The three changes to the pole's rules are there because a small tail leaves the
pole with almost no gradient. Its votes are then nearly random and its blocks only grew on the reversals that
noise brought. One run of eight at tt wandered over five pole codes until 93,404 UI, and at ss_125C_1v71,
where the amplitude ends at one code, two runs of six settled after 65,536 UI (worst 77,542). With blocks
that grow on still blocks, the freeze on two still blocks at 512 votes and the floor of two amplitude codes,
eight runs a corner settle by 54,626 UI at tt and by 48,950 UI at ss_125C_1v71 (model, characterisations of
`signoff sim` model runs at those corners).

The tail's limit is there because the quiet count alone need not end the tail. When the amplitude's best value
lies midway between two codes, the amplitude can move in most blocks of 512 votes for as long as the tail runs.
On the sweep lane with 40 ohm and the 6 mm stub at tt_025C_1v80 it did, and the training did not end in
262,144 UI. The trial adaptation in operating_codes() at tt_025C_1v80 had the same fault, so the characterised
lane's strobe codes were chosen with h1 at the acquisition's 28. With the limit that trial ends at 132,112 UI
with h1 16, and the codes move from fine 8 and 11 with VREF 33 to fine 19 and 22 with VREF 34 (model,
characterisation of the whole run of b38c6e9). The runs and figures are in the record Training that never ends
in one termination sweep case. None of the 128 DR-6 runs ends its tail on the limit.

The regressors come from the SM-LMS update of "Pole-Zero Decision Feedback Equalization with a Rapidly
Converging Adaptive IIR Algorithm" (Section III-C.2, eq. 9a to 9d). With delay tau = 2, one zero coefficient
C(z) = c0 and one pole D(z) = 1 − p z^−1, eq. 9d moves c0 with e(i) s(i − 2), so the amplitude follows
e(n) d(n−2), and eq. 9a and 9c move the pole with e(i) g(i − 1), g = (1/D)[y − s]. The logic sees only the
sign of e, so y − s is replaced by the tail that the current codes cancel, and the realised tail of the
current pole code stands for the impulse response of 1/D, which gives g(n−1) as a weighted sum of d(n−3−m).
The model uses the weights of its own corner, while the logic holds one table (from tt), so at the other
corners the model's regressor is the one the logic would have with its weights written from that corner.

## Eye scan and code choice

`eye_scan` computes, for every coarse and fine code of each phase and every bit shift from −1 to 2, the
equalised sample z(n) = y_eq(n) − h1 d(n−1) with correct decisions, at the middle VREF code. The opening is
the lowest one less the highest zero, and the shift with the best opening is kept.

1. For each phase the target instant is the middle of the window of instants where the opening is at least
   half its best. Among windows whose peak is within 2 % of the best, the even phase takes the one nearest the
   middle of the scan and the odd phase the one nearest the even target.
2. The coarse code is shared, so it is the one whose nearest fine codes put the worse of the two phases
   closest to its target, and each phase then takes its nearest fine code.
3. VREF is the code with the largest smaller height of the two phases, each code sampled on its own at the
   chosen instants, because the front end compresses.

`operating_codes` gives the codes handed to the logic: an eye scan with the tail of a first adaptation from
mid-codes, which itself ran at the codes of a scan with mid-code taps. The logic then adapts from mid-codes at
these codes, as its sequencer does, and the model bench's tail_adaptation figure is the worst of four such
runs (PRBS15 seeds 1 to 4, start phases 0 to 3).

`eye` gives the height (lowest one less highest zero at the chosen instants) and the width (the span of
sampling offsets around the chosen instant where every bit is decided right at the chosen VREF), each the
smaller of the two phases, on the bit list given and with the line idle at the bit given.

## Codes in the lane bench

The transistor lane runs at the codes that the byte logic finds around the corner's own model, as the chip
would set them. After the characterisation and the model's choice, the lane bench (bench `lane`) writes the
corner's stated model from its own characterisation.json with scripts/write_logic_case.py (without the model's
own adaptation runs, `--seeds 0`), runs the logic's full sequence around it (tests/logic/run_logic.py --codes,
Verilator under cocotb, in logic/run of the bench's run folder) and takes lane 0's codes from its output (model/logic_codes.py). A non-zero exit, a line that is
not a figure, a missing code or failures above 0 stops the bench with the reason. The model bench runs no
logic.

| Code | Transistor deck | Model side of the comparison |
|---|---|---|
| termination | logic, ZQ search | characterised at the front end's table code |
| vref, coarse, fine_even, fine_odd, shift | model, eye scan | model, eye scan |
| h1, amp, pole | logic, adaptation | logic |
| dLev | enters through err | logic |
| err | logic, err_code | |
| trim_ep, trim_em, trim_op, trim_om, trim_err | logic, offset calibration | not modelled |

The bench prints the deck's codes with dLev and shift as code_NAME, the model's own choice of each code that
the logic replaces as model_code_NAME, logic_cpu_s, and one line `source of code_NAME: ...` per code, which
signoff does not read as a figure. codes.json in the run folder holds every code with its source, and the
model bench writes the same file with the model as every source.

Two codes differ in meaning between the deck and the model:

- The model's pad and front end stay characterised at the termination table's code, and they are not
  characterised again at the logic's. The logic's own case codes_termination holds its ZQ result within one
  code of the table's.
- In the code run the plant's slicers carry no planted offset, because the schematic lane has no mismatch, so
  the trims are the lane's own (code 32 on every slicer at all four corners of the whole run). An earlier cut
  of the code run planted offsets of up to ±20 mV and put 13.5 to 18 mV of trim into the transistor slicers.

We checked the plumbing without the lane transient, in plain Python outside signoff, on the characterisation
saved by the `signoff sim` lane run at tt_025C_1v80 (schematic, cells older than today's). The model chose
termination 27, VREF 34, coarse 8, fine 9 and 12, h1 14, dLev 40, amplitude 9 and pole 7. The logic found
termination 26, h1 14, dLev 40, err_code 48, amplitude 9, pole 8 and trims 41, 21, 43, 42 and 20, with no
failure, and every code read back from the deck's lane instance was the expected one. model_comparison
also ran on that run's saved transistor waves, and its model eye was 291.6 mV at the logic's codes against
293.6 mV at the model's own. Those waves came from a deck at other fine codes (10 and 14), so these figures
check the plumbing and are no agreement result. The case writer took 1.7 CPU minutes and the full sequence
1.3 (208 CPU s together), so the lane bench's time allowance went from 75 to 85 minutes. In the whole `.ci/run` on a clean clone of
6414b04 the lane bench ran the logic at every corner, 226 to 312 CPU s a corner, and the transistor lanes ran
with its codes (README, Results). tests/test_logic_codes.py (25 cases) covers the parsing, the merge and the
bench's wiring.

## Timing margin

Each bit's signed margin m_n(t) = d(n) z_n(t) is taken over offsets of −1 to +1 UI in steps of T/128. With
Gaussian input noise sigma_v and strobe jitter sigma_t, the error rate at offset t is

    BER(t) = mean over n of  integral phi(j; sigma_t) Q(m_n(t + j) / sigma_v) dj

integrated over ±9 sigma_t in 361 points. The width is the span around the lowest rate where the rate stays
below 1e-12, with its ends interpolated in log10(rate). It is an estimate that assumes 1 mV rms noise and
8 ps rms jitter, both Gaussian, and correct earlier decisions.

## Interface

| Function | Arguments | Returns |
|---|---|---|
| `Lane(pad_rise, pad_fall, v_low, v_high, frontend_step, tail_codes, vref_v, attenuation, ..., pad_model, compression, threshold_gain, h1_offset_v, dlev_offset_v, threshold_tau_s)` | responses as {"dt", "v"}; tables in seconds and volts; pad_model a `PadModel`; compression {"linear", "real"}; threshold_tau_s {"h1", "err"} of {"up", "down"} in seconds, or None | the lane |
| `Lane.from_blocks(pad, frontend_step, frontend, sumnode, slicer, strobe, offset_v, **terms)` | the characterisation dicts | the lane |
| `lane.pad_waveform(bits, dt, idle)`, `lane.input_waveform(bits, vref_code, dt, idle)` | bits 0/1, the idle bit before them | (t, v) and (t, y) |
| `lane.sample(bits, instant, vref_code, idle, jitter)` | instant after each bit's launch, s; jitter an offset per bit | y(n) |
| `lane.sampling_instants(codes)`, `lane.sample_phases(bits, codes, idle, jitter)` | codes {"coarse", "fine_even", "fine_odd", "vref", "shift"} | instants per phase, y(n) |
| `adapt(lane, bits, codes, start, noise_v, jitter_s, seed, total_ui, phase, weights, after_exit)` | strobe and VREF codes, start codes, start phase 0 to 3 | trajectory, final codes, acquired_ui, tail_exit_ui, done_ui, pole_frozen_ui, tail_settle_ui, errors |
| `eye_scan(lane, bits, codes)` | tail and h1 codes | chosen codes with shift, targets, heights and openings per phase |
| `eye(lane, bits, codes, skip, idle)` | all codes | height_v, width_ui, per phase also margin_v, upper_v, lower_v |
| `timing_margin(lane, bits, codes, noise_v, jitter_s, ber)` | | width_ui per phase and overall |
| `error_code(dlev, h1, pattern)`, `pole_weights(table)`, `dead_zone_votes(block)` | | the logic's arithmetic |
| lane_codes: `build(data, pad)`, `operating_codes(lane)`, `choose(sim, data)` | characterisation data | the lane, the codes, the bench figures |

`tail_settle_ui` is the UI after which the amplitude and pole codes stay within one code of their values at
the end of the run.

## Results

All figures are schematic (hand-written cells with estimated wire loads). The transistor lane and the model
bench at tt come from one `signoff sim signoff/lane.toml lane --corner tt_025C_1v80` run with this model. The
model figures at the other corners come from the characterisation that `signoff sim ... model` saved at each
corner, with the model run again on it with the final adaptation rules (`lane_codes.choose`, outside signoff).

Model against the transistor lane, tt_025C_1v80, 150 bits of PRBS7 (142 in the eyes):

| Figure | Target | Result |
|---|---|---|
| PRBS7 bit errors, transistors | 0 | 0 of 150 |
| eye height at the slicer input, best phase (lane row) | | 294.4 mV, 0.97 UI |
| transistor eye height at the slicers' own sampling instants | | 260.8 mV |
| model eye height at its sampling instants | | 291.7 mV |
| model_agreement, at the sampling instants | 10 % (review), 20 % (row) | 11.86 % |
| sampling instant, model against the lane's clocks plus the slicer's delay | | −1.2 ps (clk0), −0.8 ps (clk180) |
| DR-8, transistor eye middle against the model's instant | 0.05 UI | 0.004 UI (even), 0.008 UI (odd) |
| vertical offset of the transistor eye from the thresholds' centre | | 0.7 mV (0.2 VREF code) |
| DR-9, pad eye of the model against the transistor pad | 3 % | 0.47 % (490.7 against 493.1 mV) |
| DR-9, pad eye centre | 5 mV | 1.2 mV |
| d_full after its sampling edge, transistors (the tail table now assumes 559 ps at 1.80 V; 450 ps when this was run) | | 508 ps |

The model's eye at its instants is within 1 % of the transistors' best eye. The 11.86 % comes from the slicer
kickback that sits on the summing node exactly at the sampling instants (see Terms), which the model leaves
out. The attempts are recorded in "Model agreement" under doc/attempts.

Model bench at each corner, final rules:

| Corner | tail_settle_ui (worst of 4) | Latest exit (UI) | Amplitude, pole (seed 1) | Pole codes inside its range, worst | timing_margin (UI, estimate) | Model eye (mV, UI) |
|---|---|---|---|---|---|---|
| tt_025C_1v80, `signoff sim` lane run | 43,068 | 97,380 | 9, 8 | 6 | 0.82 | 294, 0.99 |
| tt_025C_1v80 | 52,948 | 82,882 | 4, 5 | 5 | 0.82 | 325, 0.99 |
| ss_125C_1v71 | 44,030 | 66,252 | 1, 4 | 1 | 0.81 | 298, 0.98 |
| ss_n40C_1v71 | 31,632 | 45,984 | 0, 1 | 0 | 0.78 | 403, 0.95 |
| ff_n40C_1v89 | 43,474 | 101,640 | 6, 8 | 6 | 0.82 | 329, 0.99 |

The two tt rows differ because the summing node's cells changed between the two characterisations. The timing
margin is an estimate at 1e-12 that assumes 1 mV rms input noise and 8 ps rms strobe jitter, both Gaussian;
the eye and margin are taken on 1,016 bits of PRBS7.

The DR-6 run (`make dr6`, doc/review/dr6.md) adapts from mid-codes over eight PRBS15 seeds and four start
phases, 262,144 UI each, at every corner. The record was made on the characterisations that the model bench
saved in the whole `.ci/run` on a clean clone of 6414b04 (copied to build/ci_run/), with the summing node's
shorter pole range. Every one of the 128 runs settles within 65,536 UI (worst 57,566 at tt, 61,140 at
ss_125C_1v71, 32,742 at ss_n40C_1v71, 61,550 at ff_n40C_1v89) and ends by the normal exit, the latest at
247,230 UI at tt, only 6 % inside the logic's time-out of 262,144 UI a lane. After settling the codes hold
within one step by the logic's own rule.

The sweeps (`make sweeps`, doc/review/sweeps.md, the same characterisations) take a termination resistance of
40, 50 and 60 ohm across the pad's measured capacitance at 800 MHz, on the channel with a 6 and a 12 mm stub,
adapted from mid-codes. Their return loss from 10 to 800 MHz is the model's own, from that resistance and
capacitance against 50 ohm: −18.5 to −18.6 dB at 40 ohm, −26.1 to −27.2 dB at 50 ohm and −19.5 to −19.8 dB at
60 ohm. The eye stays between 276 and 415 mV and 0.92 and 0.98 UI over the 24 cases, with a timing margin of
0.75 UI or more (estimate, 1 mV and 8 ps). The doubled stub moves the pole from 12 to 8 at tt and from 14 to 8
at ff_n40C_1v89 at 50 ohm, so the pole follows the channel, but it lands inside its range by two codes or more
in only 12 of the 24 cases.

R3-2 is not met. With the pole range of 0.48 to 2.96 ns at tt that the summing node took for DR-5, the pole
adapts to 12 to 15 at tt and 13 to 15 at ff_n40C_1v89, on or near the upper rail. At ss_125C_1v71 the adapted
amplitude is 1 to 2 codes and at ss_n40C_1v71 it is 0, because the front end's peaking cancels the channel's
tail there. The pole then has no gradient, votes zero below two amplitude codes, and rests near the lower
rail. A range that spans the long tails of tt and ff_n40C_1v89 and the short ones of the slow corners, or a
front end that leaves a tail at the slow corners, is still to be found.

tests/test_lane_model.py (40 cases) and tests/test_pad.py (11 cases) pass. Besides the synthetic lanes of the
first cut they hold the logic's arithmetic (error code, dead zones, pole weights of a geometric tail), the
dense path against superposed edges for transients and rotated periodic lists, the compression, the start
phases, the refinement on a small long tail, the blocks that grow on still blocks, and the strobe path's
phase reading on synthetic clocks. Seventeen deliberate
breaks of the new code (driver law, echo, periodic closure, level mapping, bend, error code, dead zone,
rotation, pole weights, threshold gain, measurements) each failed at least one test.

## Problems met

- An exit counted in blocks of each code's current length came too early, so the exit waits until neither
  tail code has moved for 3 x 512 votes.
- On a clean channel dLev toggles between two codes for ever, so dLev is left out of the exit rule.
- Run free past the exit, the pole and amplitude drift together along a shallow valley of the error, so every
  code holds at the end, as the sequencer does.
- Superposed edge responses put the pad 87 mV low on average at tt, because the open-drain far end makes every
  slow tail and echo depend on the driver's state. The pad now comes from the switched line.
- The front-end step was read from the start of its 20 ps ramp, which made the model's slicer input 10 ps
  late. It is read from the ramp's middle.
- The model's clocks were 105 ps late at tt: strobe_rx's tables come from trapezoids through 1.5 kohm, and the
  real strobe legs (attenuator peaking 5.4 dB at 800 MHz) drive it much faster. With the strobe path at 50 fF
  of clock load they were 30 ps early, and with the lane's five slicers, select and divider on the clocks they
  are within 3 ps (lane 2).
- A first eye centre for DR-8 at the best phase wandered over the nearly flat eye top (115 ps between model and
  transistors on lane 1 while the half-height middles agreed within 13 ps), so DR-8 uses the middle.
- The acquisition under the mid-code tail left h1 anywhere from 9 to 19 at tt, which put the lane's eye 26 mV
  off the thresholds' centre. The refinement after the tail exit sets it.
- A small tail left the pole wandering, and one run in eight at tt settled only after 93,404 UI. The tail
  codes' blocks now grow on still blocks too.

## Not run

- Transistor lanes were run at tt only (two lanes outside signoff and the final `signoff sim` lane). The other
  corners' agreement is not shown.
- The logic's pole weights come from tt; the model uses each corner's own.
