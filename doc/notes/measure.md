# Lane measurements

The lane bench runs the transistor lane in ngspice with PRBS7 and hands its vectors to model/measure.py, which
turns them into the figures of the lane rows (PRBS errors, eye height and width, energy, model agreement and
eye centre). The functions use numpy only. Every one of them checks its inputs and raises ValueError on a
missing, empty, NaN, wrongly shaped or non-numeric input, so a broken run can never turn into a zero figure.

## Bit comparison

`align(sent, received, max_shift, minimum=64)` returns `(shift, compared, errors)`.

- The received stream (even and odd demultiplexer words interleaved, in time order) is the sent stream
  delayed by a whole number of bits, because a divider starts in either phase and the strobe delay can add
  bits. Received bit k is compared with sent bit k − shift.
- Every shift from 0 to max_shift is tried on a window of the same length, the overlap at max_shift, so a
  large shift cannot win by comparing fewer bits. The fewest errors wins, and a tie goes to the smaller shift.
- Compared bits and errors are then counted over the whole overlap at the chosen shift.
- The data are never inverted in the search. An inverted stream shows up as about half or more of its bits
  in error, not as a match.
- A common window shorter than `minimum` bits raises. The default of 64 bits leaves room for the start-up
  bits of a 180 to 250 UI run.

## Eye at the slicer input

`eye(time, y, ui, t_first, bits, previous, h1, step)` returns a dict with `height_v`, `width_ui`, `centre_s`,
`phase_s`, `height_by_phase_v` and `bits` (the number of bits in the eye).

- y is the differential preamp output (outp − outn), the slicer input. Bit n is sampled at
  t_first + n·UI + phase for every phase from 0 to UI − step, with y interpolated linearly between the
  simulator's time points. step must divide the UI into a whole number of phases, and every sampling instant
  must lie inside the waveform.
- The threshold is the one of the slicer that the previous bit selects: +h1 after a 1, −h1 after a 0.
- At each phase the height is the smallest (y − threshold) over the ones less the largest (y − threshold)
  over the zeros.
- The reported height is the largest height over phase. Its phase, counted from t_first, is the centre. If
  several neighbouring phases share the largest height within 1 nV, the centre is the middle of that flat top.
- The width is the span of phases with a height above zero that is contiguous with the centre, wrapping
  across the UI boundary, as a fraction of the UI. Each end is placed at the zero crossing interpolated
  linearly between the last open and the first closed phase. A closed eye has zero width, and an eye open at
  every phase has a width of exactly 1 UI.
- The bits must be the sent bits aligned to the windows, so the caller takes the shift from `align` first and
  places t_first at the start of bit 0's own window.

Note that with the windows aligned to the bits the open region rarely crosses the window edge. A crossing
there is interpolated between the last phase of one window and the first of the next, which belong to
different bits, so t_first should be chosen with the eye near the middle of the window.

## Energy

`energy_pj_per_bit(time, i_vdd, vdd, i_vddq, vddq, i_term, bitrate, t_start, t_stop)` returns pJ/bit.

- Power is vdd·i_vdd + vddq·(i_vddq − i_term), where i_term is the current into the termination's vddq pin.
  The termination current is excluded because the energy limit excludes it.
- Each current is averaged over t_start to t_stop by the trapezoid rule, with the currents interpolated at the
  window ends. The average power is divided by the bit rate.
- Every current is positive when drawn from its supply, so the bench must negate ngspice's source currents.
  A negative mean current, a termination current above the whole VDDQ current (i_term and i_vddq swapped),
  or a power that is not positive raises. A 1 µA slack (or 0.1 % of the VDDQ current) is allowed because a
  disabled termination can read slightly below zero in the solver.
- A window that is empty or reaches outside the simulated time raises.

## Sampling instants and DAC switching

The transistor lane's own clocks say when its slicers sample, so the lane bench reads them instead of trusting
the model's strobe timing.

- `rising_edges(time, clock, level)` gives the interpolated rising crossings of a clock through level. A clock
  with fewer than two crossings raises.
- `nearest_edges(edges, expected, period)` picks the edge nearest each expected time, and raises when one lies
  half a period or more away (a missing edge, or a wrong expectation).
- `sampled_eye(time, y, instants, bits, thresholds)` samples y once per bit at the given instants, against
  one threshold or one per bit. It returns `upper_v` (lowest one above its threshold), `lower_v` (highest zero
  below it, as a positive margin), `height_v` = upper + lower, and `offset_v` = (upper − lower)/2, which is
  positive when the data's vertical centre sits above the thresholds' centre.
- `stream_delay(time, wave, level, instants, bits, span, step)` finds the delay D, searched from 0 to span,
  at which the stream that switches to each bit at its instant plus D agrees longest with wave > level. It
  returns D and the fraction of time that agreed. The lane bench reads d_full against the sampling edges with
  it, because the model's tail table assumes a DAC switching time.

`eye` also returns `middle_s`, the middle of the span where the height is at least half its largest. An eye
whose top is nearly flat moves its `centre_s` by tens of picoseconds on a few millivolts of ripple, while the
half-height span stays put, so DR-8 uses the middle. On a tt lane run the best phases of the model's and the
transistors' eyes lay 115 ps apart while their half-height middles agreed within 13 ps.

## Model agreement and eye centre

`agreement_pct(model, transistors)` is |model − transistors| / transistors × 100 on eye height. The transistor
figure is the reference, so 10 mV against 12 mV gives 16.7 %, and 12 mV against 10 mV gives 20 %. A
transistor height of zero or below means there is no eye to compare with, and it raises.

`centre_distance_ui(eye_centre_s, model_instant_s, ui)` is the distance of the transistor eye centre from the
sampling instant chosen by the model, wrapped to [−0.5, 0.5) UI and given as a magnitude. Both instants must
be counted from the same origin.

## Error sample pairing

`error_pairing(errors, bits, previous, y_at_samples, threshold)` shows that the demultiplexed error-slicer
samples line up with the data they were taken on. It returns a dict:

| key | meaning |
|---|---|
| expected | 1 where y_at_samples − threshold > 0, else 0, for each error sample |
| compared | the number of error samples |
| mismatches | samples whose error output differs from expected |
| by_pattern | (samples, mismatches) for each (previous, bit) pair |
| shifted | (compared, mismatches) with each error sample paired one sample earlier (−1) or later (+1) |

y_at_samples is the slicer input at the sampling instant of each sample's own bit, and threshold is the error
slicer's threshold (dLev + h1), one value or one per sample. A right pairing gives far fewer mismatches than
either shifted pairing.

## Tests

tests/test_measure.py checks each function against synthetic inputs with known answers, run with
`.venv/bin/python -m pytest tests/test_measure.py`:

- A trapezoid NRZ eye (±0.2 V, 0.4 UI linear edges, PRBS7) gives 0.4 V, centre 0.5 UI and width 1 UI. Moving
  the waveform 0.2 UI earlier or later moves the centre by 0.2 UI.
- A waveform with a 50 mV first post-cursor gives 0.4 V and 1.0 UI with h1 = +50 mV, 0.3 V and 0.75 UI with
  no h1, and 0.2 V and 0.5 UI with h1 = −50 mV. On the plain trapezoid, +h1 and −h1 give different centres.
- Eyes centred at 0.9 UI and 0.05 UI with a width of 0.5 UI check the wrap across the UI boundary on both sides.
- Alignment is checked with a known shift and planted errors, a tie between two shifts, an inverted stream and
  a too-short overlap. Energy is checked with constant currents (7.875 pJ/bit), the termination subtraction,
  a ramp inside the window and swapped currents. Agreement is checked in both orders.
- Every function has cases of missing, empty, NaN, wrongly shaped and non-numeric input that must raise.

- Clock edges are checked at known crossing times, with a dead clock, NaN and a short vector refused. The
  nearest edge is checked on either side and in both orders, and a missing edge must raise.
- `sampled_eye` is checked on levels with a known height and offset, on its mirror image (offset of the other
  sign), with a threshold per bit, and with garbled input.
- `stream_delay` finds planted delays of 130 and 840 ps with sampling jitter, and an inverted stream never
  agrees well.
- A lopsided eye (rising over 0.4 UI, falling over 0.2 UI from a peak at 0.5 UI) has its middle at 0.45 UI,
  and its mirror image at the mirrored place.

The tests were also run against deliberately broken copies of measure.py (h1 sign swapped, height halved,
no wrap on either side, termination not subtracted, agreement on the model figure, last shift taken on a tie,
no wrap in the centre distance, threshold sign swapped in the pairing; and for the new functions the offset's
sign swapped, the zeros' margin sign swapped, always the earlier edge, the missing-edge window widened,
falling crossings taken for rising ones, the middle taken at the full height, the stream read one bit late),
and each break failed at least one test. 32 tests pass in about 4 s. No simulation was needed or run.
