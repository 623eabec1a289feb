# Bit-by-bit lane model

model/lane_model.py models one DQ lane at one corner, bit by bit, from the responses that the block benches
give. It builds the pad waveform from the driver's own edges, carries it through the front end's step
response to the slicer input, runs the speculative DFE with the realised IIR tail, adapts dLev, h1 and the
tail codes as the logic does, scans the eye over every strobe and VREF code, and estimates the timing margin
at 1e-12 from a stated noise and jitter. Everything is numpy and scipy, and every run takes fixed seeds.

## Signal path

The line is taken as settled at the first bit's level. Bit n is launched at nT, and every transition adds
the driver's rising or falling edge response E_r or E_f, each held at its last value, so

    v_pad(t) = v(b_0) + sum_k [ r_k E_r(t - kT) + f_k E_f(t - kT) ]

where r_k and f_k mark a rising or falling transition at bit k. The open-drain echo differs between the two
edges, so no linear pulse response is used. The front end is linear: each edge is convolved once with the
impulse response dS/dt of the pad-to-slicer step response S, giving Y_r and Y_f at the slicer input, and

    y(nT + t_s) = sum_k [ r_k Y_r + f_k Y_f ]((n - k)T + t_s) + G v(b_0) - G VREF_pad + offset

with G = S(inf) and VREF_pad = vref_v[code] / attenuation. Edges older than the responses' span are
replaced by their settled values, which sum to the level of the oldest bit in the window. `sample` evaluates
this sum at one instant per bit by convolution, so 262,144 bits take a few milliseconds. `input_waveform`
gives the same y(t) on a time grid, and the two agree to 1e-9 V in the tests.

The tail at the slicer input is

    y_eq(n) = y(n) - sum_{k=2..41} (amp / 63) t_k(pole) d(n - k),    d = +1 / -1

where t_2 .. t_12 are the realised samples from the summing-node bench at amp = 63. Past h12 the pole
network is a plain RC, so the table is continued geometrically with the ratio h12/h11 (clipped to 0.98).
The DAC and pole response is sampled at the real clock edges by the bench, so the coefficients stay tied to
the sampling instants when the strobe codes move.

The selected data slicer decides d(n) = sign(y_eq(n) - h1 d(n-1)), with h1 = code x 2.4 mV. The error slicer
samples clk0's bits and gives e(n) = sign(y_eq(n) - (dLev + p h1)), dLev = code x 4 mV, and is used only where
d(n) = 1 and d(n-1) = p for the chosen pattern p. Slicer and threshold offsets are zero in this cut. The
summing node's static offset (`tail_offset_v`) is added to y.

## Sampling instants

The clk0 sample of a bit falls at

    t_even = t_ref + coarse_delay_s[c] + fine_even_s[f] + sampling_delay_s

after the bit's launch, and clk180 adds `clk180_skew_s` and uses `fine_odd_s`. t_ref is the strobe
crossing at the receiver, taken as the instant at which a rising and a falling pad edge cross (E_r - E_f
reaches the swing), because the forwarded strobe leaves the DRAM with the data's edges and crosses the same
channel. The attenuator's delay is left out of t_ref. A clock edge may take the bit after or before its own
(the coarse range exceeds one UI), so the codes carry a `shift`: clk0 takes bits of parity `shift` at
t_even - shift x T, and clk180 the others.

## Adaptation

`adapt` runs the adaptation on the lane sampled at fixed strobe and VREF codes, with 1 mV rms Gaussian noise
on y, from mid-codes (dLev 64, h1 32, amp 32, pole 8). Code changes take effect at the next 32-UI chunk.

| Step | Pattern (d(n), d(n-1)) | Moves | Vote | Steps and blocks |
|---|---|---|---|---|
| acquisition | (1, +1) and (1, -1), alternating every chunk | dLev, h1 | e(n), e(n) d(n-1) | dLev 8, h1 4 codes, halved on each reversal, then blocks of 16 doubling to 64 votes |
| tail | (1, 1) | amplitude | e(n) d(n-2) | one code, blocks of 16 doubling to 512 votes on each reversal |
| tail | (1, 1) | pole | e(n) sign(g(n-1)) | the same; frozen after two reversals at 512 |
| tail | (1, 1) | dLev | e(n) | one code, the same blocks |

A code moves only when the summed vote of its block exceeds 2 sqrt(N). Acquisition ends when dLev and h1 both
step by one code and have stood still for two blocks or reversed twice at 64 votes (16,384 UI at most). The
phase ends normally when neither tail code has moved for 3 x 512 votes, and the logic then holds every code
(`after_exit="hold"`, the default). For drift tests, `"amplitude"` holds only the pole and keeps the
amplitude and dLev adapting to the end of the run, and `"free"` holds nothing.

The regressors come from the SM-LMS update of "Pole-Zero Decision Feedback Equalization with a Rapidly
Converging Adaptive IIR Algorithm" (Section III-C.2, eq. 9a to 9d). With delay tau = 2, one zero coefficient
C(z) = c0 and one pole D(z) = 1 - p z^-1:

- eq. 9d moves c0 with e(i) s(i - 2), so the amplitude follows e(n) d(n-2);
- eq. 9a and 9c move the pole with e(i) g(i - 1), where g = (1/D)[y - s], the residual filtered by 1/D;
- the logic sees only the sign of e, so y - s is replaced by the tail that the current codes cancel,
  v(n) = sum c_k d(n-k), and the realised tail t_(k+2)/t_2 of the current pole code stands for the impulse
  response of 1/D. For a geometric tail g(n-1) is then exactly dv(n)/dp, the gradient of the error.

Sign-sign keeps the signs of both factors. The fixed point matches h2 through the amplitude and the weighted
later taps through the pole, so a one-pole channel tail that equals a table entry is found at its own codes.

## Eye scan and code choice

`eye_scan` computes, for every coarse and fine code of each phase and every bit shift from -1 to 2, the
equalised sample z(n) = y_eq(n) - h1 d(n-1) with correct decisions. The opening is the lowest one less the
highest zero, and the shift with the best opening is kept. The height at each VREF code is
2 min(upper, lower), the margins of the ones above and the zeros below the threshold, so it is negative
when the eye is closed and largest when VREF sits in the middle of the eye.

The codes are chosen as follows.

1. For each phase the target instant is the centre of the window of instants where the opening is at least
   half its best. Among windows whose peak is within 2 % of the best, the even phase takes the one nearest
   the middle of the scan (two eyes one UI apart are otherwise equal) and the odd phase the one nearest the
   even target.
2. The coarse code is shared, so it is the one whose nearest fine codes put the worse of the two phases
   closest to its target, and each phase then takes its nearest fine code.
3. VREF is the code with the largest smaller height of the two phases at those strobe codes.
4. The shift is the even phase's at its codes.

`eye` gives the height (lowest one less highest zero at the chosen instants) and the width (the span of
sampling offsets around the chosen instant where every bit is decided right at the chosen VREF), each the
smaller of the two phases, on the bit list given.

## Timing margin

Each bit's signed margin m_n(t) = d(n) z_n(t) is taken over offsets of -1 to +1 UI in steps of T/128. With
Gaussian input noise sigma_v and strobe jitter sigma_t, the error rate at offset t is

    BER(t) = mean over n of  integral phi(j; sigma_t) Q(m_n(t + j) / sigma_v) dj

integrated over +-9 sigma_t in 361 points. The width is the span around the lowest rate where the rate
stays below 1e-12, with its ends interpolated in log10(rate). `timing_margin` returns it per phase and the
smaller of the two in UI. It is an estimate that assumes 1 mV rms noise and 8 ps rms jitter, both Gaussian,
and correct earlier decisions. For a margin linear in time with slope s the width is the zero-error width
less 2 Q^-1(1e-12) sqrt(sigma_t^2 + (sigma_v/s)^2), which the tests check.

## Interface

| Function | Arguments | Returns |
|---|---|---|
| `Lane(pad_rise, pad_fall, v_low, v_high, frontend_step, tail_codes, vref_v, attenuation, sampling_delay_s, coarse_delay_s, fine_even_s, fine_odd_s, clk180_skew_s, h1_step_v, dlev_step_v, offset_v, strobe_ref_s)` | responses as {"dt", "v"}; edges relative to the level before the switch; tail_codes {pole: [h2..h12]} at amp 63; tables as lists in seconds and volts | the lane |
| `Lane.from_blocks(pad, frontend_step, frontend, sumnode, slicer, strobe)` | pad = {"rise", "fall", "v_low", "v_high"}; the other dicts as the characterisation functions return them | the lane |
| `lane.pad_waveform(bits, dt)`, `lane.input_waveform(bits, vref_code, dt)` | bits 0/1 | (t, v) and (t, y) |
| `lane.sample(bits, instant, vref_code)` | instant after each bit's launch, s | y(n) |
| `lane.sampling_instants(codes)`, `lane.sample_phases(bits, codes)` | codes {"coarse", "fine_even", "fine_odd", "vref", "shift"} | instants per phase, y(n) |
| `dfe(y, h1_v, coefficients, noise, history)` | coefficients c2.. from `lane.tail(amp, pole)` | (d, y_eq) |
| `adapt(lane, bits, codes, start, noise_v, seed, total_ui, after_exit)` | strobe and VREF codes, start codes | trajectory, final codes, acquired_ui, done_ui, pole_frozen_ui, tail_settle_ui, errors |
| `eye_scan(lane, bits, codes)` | tail and h1 codes {"amp", "pole", "h1"} | chosen codes with shift, targets, heights[vref, coarse, fine] and openings per phase |
| `eye(lane, bits, codes, skip)` | all codes | height_v, width_ui, per phase also margin_v |
| `timing_margin(lane, bits, codes, noise_v, jitter_s, ber)`, `bathtub(offsets, margins, noise_v, jitter_s, ber)` | margins[bit, offset] in V | width_ui per phase and overall, the rate curve |
| `prbs(order, count, seed)` | order 7, 9, 15, 23 or 31 | bits 0/1 |

`tail_settle_ui` is the UI after which the amplitude and pole codes stay within one code of their values at
the end of the run. The first 64 bits of a list are left out of eyes and margins (`skip`) so that the tail
and the pad echo have history.

## Test results

tests/test_lane_model.py, 24 cases, all passing in about 10 s (`.venv/bin/python -m pytest
tests/test_lane_model.py`). The lanes are synthetic: ideal pad steps of 0.92 V with a front end built to
give chosen cursors, or raised-cosine edges with a pure-delay front end.

| Case | Result |
|---|---|
| sampled y against the dense waveform, edges with a 13-UI echo | agree within 1e-9 V |
| speculative DFE, h0 = 120 mV, h1 = 140 mV | plain slicer over 500 errors in 4,000 bits, DFE none |
| chunked decisions of the adaptation against a bit-by-bit DFE, 60 mV noise so that errors occur | identical decisions |
| planted one-pole tail (amp, pole) = (40, 5), (20, 11), (30, 14) | found within one code, settled by 65,536 UI, normal exit before 65,536 UI, no decision errors; (40, 5) run to 262,144 UI with the amplitude still adapting stays within one code |
| partly settled table (DAC pulse 700 ps after the edge), (45, 8), eight seeds and two start points | found within one code, settled by 65,536 UI |
| no channel tail | amplitude ends at 0 or 1 |
| eye scan, centre planted at 722.7 ps, clk180 skew 20 ps | both phases within one fine step (4 ps), odd fine code 5 below even, VREF at the mid level within 5 mV, height 0.5 x swing |
| eye scan where the eye taken one UI early lies nearer mid-scan | shift -1 found, width above 0.95 UI |
| bathtub of linear Gaussian edges, three slopes and noise and jitter sets | width within 2 % of the analytic one |

A wider sweep of the adaptation was run outside pytest: five planted tails (40, 5), (20, 11), (55, 2),
(30, 14) and (45, 8), eight PRBS15 seeds each, 262,144 UI per run, 1 mV noise.

| Table | After the exit | Runs | Final codes within one code of the planted ones | tail_settle_ui at most 65,536 | tail_settle_ui, median and largest | Latest normal exit |
|---|---|---|---|---|---|---|
| one-pole | all codes hold | 40 | 40 | 40 | 9,928 and 35,784 | 80,200 |
| partly settled | all codes hold | 40 | 40 | 40 | 10,168 and 36,680 | 84,648 |
| one-pole | amplitude and dLev keep adapting | 40 | 40 | 40 | 9,928 and 35,784 | 80,200 |
| partly settled | amplitude and dLev keep adapting | 40 | 40 | 39 | 10,184 and 233,672 | 84,648 |
| one-pole | everything keeps adapting | 40 | 39 | 38 | 11,208 and 214,504 | 80,200 |
| partly settled | everything keeps adapting | 40 | 40 | 38 | 10,440 and 233,672 | 84,648 |

With the codes held at the exit every run meets the specification's 65,536 UI. In the one run that fails
with the amplitude still adapting, (30, 14) near the longest pole, the amplitude dithers over 29 to 31
around the planted 30 after its exit at 40,744 UI. The run ends at 31, so the visits to 29 up to 233,672 UI
count as two codes off. Near that pole one amplitude code is about 0.6 mV against 1 mV of noise, and a
dead-zone move happens in about one block in twenty.

A flow check was run on a synthetic lane shaped after the budget (0.87 V swing, pad cursors 0.76, 0.11,
0.038, 0.020, 0.012 V per volt with a tail falling by 0.6 per UI, a 3 % echo at 13 UI, a·A = 0.5 with an
80 ps pole, 60 ps coarse and 5 ps fine steps). The eye scan at mid-codes, the adaptation and a second scan
gave dLev 42, h1 13, amplitude 19 and pole 0, tail_settle_ui 21,704 and the exit at 45,448 UI, then an eye of
310 mV and 0.98 UI and a timing margin of 0.82 UI on PRBS7. These lanes are made up, so the figures only
show that the steps fit together. Note that the pole ended on its lower rail, because this channel's tail
falls faster than the quickest realised tail of the partly settled table. The real tables must be checked
against the aim of a run that ends away from both rails.

The acquisition is decision directed, so it needs an eye that the starting codes open. From mid-codes a
channel with h1 = 140 mV above h0 = 120 mV is acquired without a decision error, but started from h1 = 0 the
same channel gives 25,170 errors in 65,536 UI and h1 never moves off zero.

## Problems met

- An exit counted in blocks of each code's current length came too early. A pole at 16-vote blocks with a
  weak gradient stood still for three blocks, and the phase ended with the pole up to three codes short
  (8 of 40 runs). The exit now waits until neither tail code has moved for 3 x 512 votes.
- On a clean channel dLev toggles between two codes for ever, because the 4 mV step is four times the noise.
  dLev is therefore left out of the exit rule.
- A dLev held after acquisition ended up to two codes off when the mid-code tail left a wide residual. The
  error slicer then saw almost only one sign, and the pole wandered by four codes in one run. dLev now keeps
  tracking on the tail pattern.
- Run free past the exit, the pole and amplitude drift together along a shallow valley of the error (one pole
  code trades for about two amplitude codes). This starts from a dead-zone move, which at 2 sqrt(N) happens
  in about one block in twenty. The sequencer ends the adaptation phase at the exit and the codes hold from
  there, so the default does the same.

## Not run

No block characterisation was run into the model, so no figure here comes from a corner. The model bench
rows (tail_adaptation and timing_margin) were not run, the termination and stub sweeps are not written, and
the model was not compared with the transistor lane. Slicer and threshold offsets, the slicer's aperture,
front-end compression and error propagation in the eye and bathtub are not modelled.

## Findings in other blocks

- Logic: the normal exit should count quiet votes in longest blocks (3 x 512 votes of the amplitude and pole)
  and hold every code at the exit, and dLev should keep tracking on the tail pattern but stay out of the exit
  rule. The exit came as late as 84,648 UI in the sweep, so the adaptation time-out needs room above that.
- Logic and thr_dac: the error slicer has one 4 mV threshold DAC, while its threshold is dLev + h1 (or
  dLev - h1 during acquisition) with h1 on a 2.4 mV grid. The model uses the exact sum. How the logic maps
  the sum to one error code must be stated and the model changed to match.
- Lane bench: the chosen codes include `shift`, and the sampling instant of each phase after the launch of
  the bit it takes is `lane.sampling_instants(codes)`. The model eye on the lane's bit list is
  `eye(lane, bits, codes, skip=...)["height_v"]`.
