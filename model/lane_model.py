import numpy as np
from scipy import signal, special

UI = 625e-12
TAIL_TAPS = 40            # h2 .. h41 after the table is extended
AMP_MAX = 63
POLE_MAX = 15
H1_MAX = 63
DLEV_MAX = 127
MID_CODES = {"dlev": 64, "h1": 32, "amp": 32, "pole": 8}


JITTER_STEP = 4e-12       # half the span of the slope taken for jittered samples of superposed edges
DENSE_CACHE = 4


def error_code(dlev, h1, pattern=1):
    """The logic's one error code for dLev + p h1: h1 scaled onto the error DAC's grid (an h1 code of 2.4 mV is
    0.6 of a 4 mV error code) and rounded, the sum clipped to the code range."""
    offset = (int(h1) * 6 + 5) // 10
    total = int(dlev) + offset if pattern > 0 else max(int(dlev) - offset, 0)
    return min(total, DLEV_MAX)


# PATTERNS

PRBS_TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 23: (23, 18), 31: (31, 28)}


def prbs(order, count, seed=1):
    """PRBS bits (0/1) of the given order from a Fibonacci register whose start state is seed (nonzero)."""
    first, second = PRBS_TAPS[order]
    state = seed & ((1 << order) - 1) or 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[index] = new
    return bits


def repeat_period(bits):
    """The PRBS period that the list repeats at least twice, or None."""
    bits = np.asarray(bits)
    for order in sorted(PRBS_TAPS):
        period = 2 ** order - 1
        if len(bits) >= 2 * period and np.array_equal(bits[period:], bits[:-period]):
            return period
    return None


def _canonical(pattern):
    """A key for one period that its rotations share, and the rotation that gives it: the period is turned to
    start at its first longest run of ones."""
    pattern = np.asarray(pattern, dtype=np.int8)
    doubled = np.concatenate([pattern, pattern])
    edges = np.diff(np.concatenate([[0], doubled, [0]]))
    starts, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    lengths = ends - starts
    inside = starts < len(pattern)
    turn = int(starts[inside][np.argmax(lengths[inside])]) % len(pattern) if inside.any() else 0
    return np.roll(pattern, -turn).tobytes(), turn


def _parity(phase, shift=0):
    """Parity of the bit indices that a phase samples."""
    return (shift + (phase == "odd")) % 2


def _levels(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def _transitions(bits):
    bits = np.asarray(bits, dtype=int)
    rise = np.zeros(len(bits))
    fall = np.zeros(len(bits))
    rise[1:] = bits[1:] > bits[:-1]
    fall[1:] = bits[1:] < bits[:-1]
    return rise, fall


def _on_grid(response, dt, count):
    """A response resampled to step dt, held at its last value."""
    source = np.asarray(response["v"], dtype=float)
    t = np.arange(len(source)) * response["dt"]
    return np.interp(np.arange(count) * dt, t, source)


def extend_tail(taps, count=TAIL_TAPS):
    """h2 .. h12 continued geometrically with the ratio h12/h11 up to count taps.

    The table stops at h12 while the pole network keeps discharging, and past its first few UI the network is a
    plain RC, so its samples fall by a constant ratio."""
    taps = np.asarray(taps, dtype=float)
    if len(taps) >= count:
        return taps[:count].copy()
    ratio = taps[-1] / taps[-2] if abs(taps[-2]) > 0 else 0.0
    ratio = float(np.clip(ratio, 0.0, 0.98))
    extra = taps[-1] * ratio ** np.arange(1, count - len(taps) + 1)
    return np.concatenate([taps, extra])


# LANE

class Lane:
    """One lane at one corner, built from the block responses.

    pad_rise, pad_fall: pad voltage after the driver switches at t = 0, relative to the settled level before
    the switch, {"dt", "v"}. frontend_step: pad to differential slicer input y, {"dt", "v"} (V/V).
    tail_codes: {pole code: [h2 .. h12]} in volts at amp = 63. vref_v: 64 volts at the vref pin.
    threshold_tau_s: {"h1": {"up": s, "down": s}, "err": ...}, the threshold DACs' time constants, or None for
    thresholds that take their codes at once. Strobe tables in seconds. strobe_ref_s is the strobe crossing at
    the receiver after the driver's edge; by default the crossing of the rising and falling pad edges."""

    def __init__(self, pad_rise, pad_fall, v_low, v_high, frontend_step, tail_codes, vref_v, attenuation,
                 sampling_delay_s=0.0, coarse_delay_s=(0.0,), fine_even_s=(0.0,), fine_odd_s=(0.0,),
                 clk180_skew_s=0.0, h1_step_v=2.4e-3, dlev_step_v=4e-3, offset_v=0.0, strobe_ref_s=None,
                 pad_model=None, compression=None, threshold_gain=1.0, h1_offset_v=0.0, dlev_offset_v=0.0,
                 threshold_tau_s=None):
        self.v_low = float(v_low)
        self.v_high = float(v_high)
        self.dt = min(pad_rise["dt"], pad_fall["dt"], frontend_step["dt"])
        span = max(len(pad_rise["v"]) * pad_rise["dt"], len(pad_fall["v"]) * pad_fall["dt"]) \
            + len(frontend_step["v"]) * frontend_step["dt"]
        count = int(np.ceil(span / self.dt)) + 1
        self.span = (count - 1) * self.dt
        self.edge_t = np.arange(count) * self.dt
        self.pad_rise = _on_grid(pad_rise, self.dt, count)
        self.pad_fall = _on_grid(pad_fall, self.dt, count)
        self.step = _on_grid(frontend_step, self.dt, count)
        self.gain = float(frontend_step["v"][-1])

        # edges at the slicer input
        impulse = np.diff(self.step, prepend=0.0)
        self.y_rise = np.convolve(self.pad_rise, impulse)[:count]
        self.y_fall = np.convolve(self.pad_fall, impulse)[:count]

        self.tail_table = {int(code): extend_tail(taps) for code, taps in tail_codes.items()}
        self.vref_v = np.asarray(vref_v, dtype=float)
        self.attenuation = float(attenuation)
        self.sampling_delay_s = float(sampling_delay_s)
        self.coarse_delay_s = np.asarray(coarse_delay_s, dtype=float)
        self.fine_s = {"even": np.asarray(fine_even_s, dtype=float), "odd": np.asarray(fine_odd_s, dtype=float)}
        self.clk180_skew_s = float(clk180_skew_s)
        self.h1_step_v = float(h1_step_v)
        self.dlev_step_v = float(dlev_step_v)
        self.threshold_gain = float(threshold_gain)
        self.h1_offset_v = float(h1_offset_v)
        self.dlev_offset_v = float(dlev_offset_v)
        self.offset_v = float(offset_v)
        self.threshold_tau_s = threshold_tau_s
        if strobe_ref_s is None:
            crossing = self.pad_rise - self.pad_fall >= self.v_high - self.v_low
            strobe_ref_s = self.edge_t[np.argmax(crossing)] if crossing.any() else 0.0
        self.strobe_ref_s = float(strobe_ref_s)

        # switched-line pad, compression
        self.pad = pad_model
        self.compression = None
        if compression is not None:
            linear, real = (np.asarray(compression[key], dtype=float) for key in ("linear", "real"))
            order = np.argsort(linear)
            self.compression = (linear[order], real[order])
        self._dense = {}

    @classmethod
    def from_blocks(cls, pad, frontend_step, frontend, sumnode, slicer, strobe, offset_v=0.0, **terms):
        """A lane from the characterisation dicts (model/blocks/*.py) and the pad edges
        pad = {"rise", "fall", "v_low", "v_high"}. offset_v is the front end's own offset at the slicer input,
        which already holds the summing node's. The slicer's threshold gain and the threshold DACs' offsets at
        code 0 scale and shift h1 and dLev, and the DACs settle with their measured time constants. terms passes
        pad_model and compression on."""
        gain = slicer.get("threshold_gain", 1.0)
        offsets = frontend.get("thr_offset_v", {"h1": 0.0, "err": 0.0})
        if "thr_tau_s" not in frontend:
            raise ValueError("the characterisation has no threshold DAC settling; characterise again")
        return cls(pad["rise"], pad["fall"], pad["v_low"], pad["v_high"], frontend_step,
                   sumnode["tail"]["codes"], frontend["vref_v"], frontend["attenuation"],
                   sampling_delay_s=slicer["sampling_delay_s"], coarse_delay_s=strobe["coarse_delay_s"],
                   fine_even_s=strobe["fine_even_s"], fine_odd_s=strobe["fine_odd_s"],
                   clk180_skew_s=strobe.get("clk180_skew_s", 0.0), h1_step_v=frontend["thr_step_v"]["h1"],
                   dlev_step_v=frontend["thr_step_v"]["err"], offset_v=offset_v, threshold_gain=gain,
                   h1_offset_v=offsets["h1"], dlev_offset_v=offsets["err"], threshold_tau_s=frontend["thr_tau_s"],
                   **terms)

    # PAD AND FRONT END

    def vref_pad(self, vref_code):
        return self.vref_v[vref_code] / self.attenuation

    def pad_waveform(self, bits, dt=None, idle=None):
        """Pad voltage of a bit list (bit n launched at n UI, line settled at the idle bit, default bits[0],
        before) as (t, v): from the switched line when the lane has one, else by superposing the edges."""
        bits = np.asarray(bits, dtype=int)
        if self.pad is not None:
            t, v = self.pad.waveform(bits, idle)
            if dt:
                grid = np.arange(t[0], t[-1], dt)
                t, v = grid, np.interp(grid, t, v)
            return t, v
        dt = dt or self.dt
        t = np.arange(int(np.ceil((len(bits) * UI + self.span) / dt))) * dt
        first = bits[0] if idle is None else idle
        v = np.full(len(t), self.v_high if first else self.v_low)
        rise, fall = _transitions(np.concatenate([[first], bits]))
        for index in np.flatnonzero(rise + fall):
            edge = self.pad_rise if rise[index] else self.pad_fall
            v += np.interp(t - (index - 1) * UI, self.edge_t, edge, left=0.0)
        return t, v

    def input_waveform(self, bits, vref_code, dt=None, idle=None):
        """Differential slicer input y(t) before the tail, for the pad waveform of bits, as (t, y)."""
        t, v = self.pad_waveform(bits, dt, idle)
        step = np.interp(t - t[0], self.edge_t, self.step)
        y = self.gain * v[0] + signal.fftconvolve(np.diff(v, prepend=v[0]), step)[:len(t)]
        return t, self.compress(y - self.gain * self.vref_pad(vref_code) + self.offset_v)

    def compress(self, y):
        """The front end's DC transfer applied to the linear prediction y (identity without a measured one)."""
        if self.compression is None:
            return y
        linear, real = self.compression
        inside = np.interp(y, linear, real)
        below = real[0] + (y - linear[0]) * (real[1] - real[0]) / (linear[1] - linear[0])
        above = real[-1] + (y - linear[-1]) * (real[-1] - real[-2]) / (linear[-1] - linear[-2])
        return np.where(y < linear[0], below, np.where(y > linear[-1], above, inside))

    def sample(self, bits, instant, vref_code, idle=None, jitter=None):
        """y(n) = y(n UI + instant + jitter[n]) for every bit n. A lane with a switched-line pad reads a dense
        waveform; a list that repeats a PRBS period is taken in its steady state. Otherwise the edge responses
        are superposed, with the line settled at the idle bit (default bits[0])."""
        if self.pad is not None:
            return self.compress(self._dense_sample(bits, instant, idle, jitter) - self.gain * self.vref_pad(vref_code)
                                 + self.offset_v)
        if jitter is not None:
            slope = (self._edge_sample(bits, instant + JITTER_STEP, idle) -
                     self._edge_sample(bits, instant - JITTER_STEP, idle)) / (2 * JITTER_STEP)
            y = self._edge_sample(bits, instant, idle) + slope * np.asarray(jitter)
        else:
            y = self._edge_sample(bits, instant, idle)
        return self.compress(y - self.gain * self.vref_pad(vref_code) + self.offset_v)

    def _dense_sample(self, bits, instant, idle, jitter):
        """Samples of the front end's linear output G v(t) + S * dv, before VREF and offset, from a cached
        dense waveform."""
        bits = np.asarray(bits, dtype=int)
        period = repeat_period(bits) if idle is None else None
        pattern = bits[:period] if period else bits
        key, turn = _canonical(pattern) if period else (pattern.tobytes() + bytes([idle if idle is not None else 2]), 0)
        if key not in self._dense:
            if len(self._dense) >= DENSE_CACHE:
                self._dense.pop(next(iter(self._dense)))
            self._dense[key] = self._front_end(np.roll(pattern, -turn), idle, bool(period))
        t0, step, y = self._dense[key]
        times = instant + np.arange(len(bits)) * UI + (0.0 if jitter is None else np.asarray(jitter))
        if period:
            times = np.mod(times - turn * UI, period * UI)
            y = np.append(y, y[0])
        return np.interp((times - t0) / step, np.arange(len(y)), y)

    def _front_end(self, bits, idle, periodic):
        t, v = self.pad.waveform(bits, idle, periodic)
        step = t[1] - t[0]
        grid = np.arange(0.0, self.edge_t[-1], step)
        impulse = np.diff(np.interp(grid, self.edge_t, self.step), prepend=0.0)
        if periodic:
            folded = np.zeros(len(v))
            for first in range(0, len(impulse), len(v)):
                piece = impulse[first:first + len(v)]
                folded[:len(piece)] += piece
            y = np.fft.irfft(np.fft.rfft(v) * np.fft.rfft(folded), len(v))
        else:
            y = self.gain * v[0] + signal.fftconvolve(v - v[0], impulse)[:len(v)]
        return t[0], step, y

    def _edge_sample(self, bits, instant, idle=None):
        """Superposition of the sampled edge responses: sum of r_k Y_r + f_k Y_f at n UI + instant, plus the
        start level, before VREF and offset."""
        bits = np.asarray(bits, dtype=int)
        count = len(bits)
        rise, fall = _transitions(bits)
        before = bits[0] if idle is None else idle
        rise[0], fall[0] = bits[0] > before, bits[0] < before
        first = int(np.ceil(-instant / UI - 1e-9))
        last = int(np.ceil((self.span - instant) / UI)) + 1
        t = instant + np.arange(first, last + 1) * UI
        taps_rise = np.interp(t, self.edge_t, self.y_rise, left=0.0)
        taps_fall = np.interp(t, self.edge_t, self.y_fall, left=0.0)
        index = np.arange(count) - first
        y = np.convolve(rise, taps_rise)[index] + np.convolve(fall, taps_fall)[index]

        # settled part of the older edges
        settled = np.cumsum(rise * self.y_rise[-1] + fall * self.y_fall[-1])
        older = np.arange(count) - last - 1
        y += np.where(older >= 0, settled[np.clip(older, 0, None)], 0.0)
        return y + self.gain * (self.v_high if before else self.v_low)

    # TIMING

    def instant(self, phase, coarse, fine):
        """Sampling instant of the phase's clock edge after the launch of the bit it belongs to, in seconds."""
        delay = self.strobe_ref_s + self.coarse_delay_s[coarse] + self.fine_s[phase][fine] + self.sampling_delay_s
        return delay + (self.clk180_skew_s if phase == "odd" else 0.0)

    def sampling_instants(self, codes):
        """{"even": s, "odd": s}: each phase's sampling instant after the launch of the bit it takes."""
        shift = codes.get("shift", 0)
        return {phase: self.instant(phase, codes["coarse"], codes["fine_" + phase]) - shift * UI
                for phase in ("even", "odd")}

    def sample_phases(self, bits, codes, idle=None, jitter=None):
        """y(n) for every bit, each bit sampled by the clock that takes it at the strobe and VREF codes.

        codes["shift"] (default 0) is the bit that clk0 takes relative to its own edge's bit: with shift 1, clk0
        samples odd bits one UI later than its edge's bit and clk180 the even ones. jitter holds a sampling
        offset for every bit."""
        y = np.empty(len(bits))
        for phase, instant in self.sampling_instants(codes).items():
            first = _parity(phase, codes.get("shift", 0))
            y[first::2] = self.sample(bits, instant, codes["vref"], idle, jitter)[first::2]
        return y

    # THRESHOLDS AND TAIL

    def h1(self, code):
        """The data slicers' threshold at an h1 code: the slicer's threshold gain times its DAC's output."""
        return self.threshold_gain * (self.h1_offset_v + code * self.h1_step_v)

    def dlev(self, code):
        return self.threshold_gain * (self.dlev_offset_v + code * self.dlev_step_v)

    def error_threshold(self, dlev, h1, pattern=1):
        """The error slicer's threshold for the pattern d(n-1) = pattern, at the one code that the logic sets."""
        return self.dlev(error_code(dlev, h1, pattern))

    def tail(self, amp, pole):
        """Tail coefficients c2 .. c41 (volts) at the slicer input for the amp and pole codes."""
        return amp / AMP_MAX * self.tail_table[pole]


class Threshold:
    """A threshold DAC's output, or an array of them, which moves first-order towards each new code with the up or
    down time constant of {"up": s, "down": s}, or takes it at once when that is None. It starts settled at its
    first code."""

    def __init__(self, tau_s=None):
        self.tau_s = tau_s
        self.level = None

    def follow(self, target, times, span):
        """The levels at times (s) after the code for target was set, on a last axis of the times, and the level
        span later kept."""
        target = np.asarray(target, dtype=float)
        times = np.asarray(times, dtype=float)
        level = target if self.tau_s is None or self.level is None else self.level
        tau = np.where(target > level, self.tau_s["up"], self.tau_s["down"]) if self.tau_s else np.inf
        gap = level - target
        # A gap below a nanovolt is closed, so that a settled DAC stays exactly on its code.
        left = gap * np.exp(-span / tau)
        self.level = target + np.where(np.abs(left) < 1e-9, 0.0, left)
        return target[..., None] + gap[..., None] * np.exp(-times / np.asarray(tau)[..., None])


# DFE

def tail_sum(decisions, coefficients, history):
    """v(n) = sum over k of c_k d(n-k), k from 2; decisions before the list equal history."""
    pad = len(coefficients) + 1
    d = np.concatenate([np.full(pad, float(history)), decisions])
    kernel = np.concatenate([[0.0, 0.0], coefficients])
    return np.convolve(d, kernel)[pad:pad + len(decisions)]


def dfe(y, h1_v, coefficients, noise=None, history=-1.0):
    """Decision-directed speculative DFE on samples y(n).

    y_eq(n) = y(n) - sum_k c_k d(n-k); the slicer pair compares y_eq(n) with +h1 and -h1 and d(n-1) picks one,
    so d(n) = sign(y_eq(n) - h1 d(n-1)). Returns (d, y_eq) with d in +1/-1."""
    y = np.asarray(y, dtype=float) + (0.0 if noise is None else noise)
    coefficients = np.asarray(coefficients, dtype=float)
    taps = len(coefficients)
    pad = taps + 2
    d = np.full(len(y) + pad, float(history))
    y_eq = np.empty(len(y))
    for n in range(len(y)):
        here = n + pad
        y_eq[n] = y[n] - np.dot(coefficients, d[here - 2:here - 2 - taps:-1])
        d[here] = 1.0 if y_eq[n] - h1_v * d[here - 1] > 0 else -1.0
    return d[pad:], y_eq


def plain_slicer(y):
    """Decisions of a slicer without feedback."""
    return np.where(np.asarray(y) > 0, 1.0, -1.0)


def error_sign(y_eq, d, d_previous, even, threshold, pattern=1):
    """e(n) = sign(y_eq(n) - threshold) on the even UIs where d(n) = 1 and d(n-1) = pattern, else 0."""
    e = np.where(np.asarray(y_eq) - threshold > 0, 1.0, -1.0)
    chosen = np.asarray(even) & (np.asarray(d) > 0) & (np.asarray(d_previous) == pattern)
    return np.where(chosen, e, 0.0)


# ADAPTATION
# The rules are the logic's (rtl/dq_adapt.sv): four error samples a 200 MHz word, votes from the word's samples,
# code changes reaching the lane LATENCY_WORDS words after the word whose votes moved them.

WORD_UI = 8
WARM_WORDS = 13              # the decision history fills before the first vote
ACQUIRE_WORDS = 16           # words between pattern changes while acquiring
ACQUIRE_LIMIT_WORDS = 2048   # 16,384 UI
BLANK_WORDS = 3              # words passed over after the error threshold changes
LATENCY_WORDS = 3
QUIET_VOTES = 3 * 512
TAIL_LIMIT_WORDS = 16384     # 131,072 UI in the tail, quiet or not
REFINE_LIMIT_WORDS = 2048
POLE_STILL_BLOCKS = 2        # blocks in a row inside the dead zone at 512 votes that freeze the pole
POLE_AMPLITUDE_FLOOR = 2     # below this amplitude code the pole votes zero
AMP_FIRST_STEP = 4           # the amplitude's first step from mid-code, halving on a reversal or a still block
REGRESSOR_TAPS = 24
REGRESSOR_BITS = 3


def dead_zone_votes(block, dead_zone=2.0):
    """Smallest block sum, in votes, that moves a code: the first whole number above dead_zone sqrt(block)."""
    return int(np.floor(dead_zone * np.sqrt(block))) + 1


class Vote:
    """Sign-sign code update with a dead zone: after block votes the code moves by step when the summed vote
    reaches dead_zone_votes(block). A reversal halves the step (while halving and above one), else doubles the
    block up to the longest, else counts a reversal at the longest block. A block whose sum stays inside the dead
    zone halves the step too (while halving and above one), since a coarse step that finds no direction is near
    the code; else, with grow, it doubles the block, so a code with a weak gradient reaches its longest block and
    its freeze without waiting for reversals that only noise would bring."""

    def __init__(self, code, top, block=16, longest=512, step=1, halve=False, dead_zone=2.0, grow=False):
        self.code, self.top = code, top
        self.dead_zone = dead_zone
        self.block, self.longest = block, longest
        self.step, self.halve = step, halve
        self.total = self.count = 0
        self.direction = 0
        self.reversals_longest = 0
        self.still_longest = 0          # blocks in a row inside the dead zone at the longest block
        self.still = 0
        self.frozen = False
        self.grow = grow

    def add(self, vote):
        """Count one vote of +1, -1 or 0; returns True when the code moved."""
        if self.frozen:
            return False
        self.total += vote
        self.count += 1
        if self.count < self.block:
            return False
        total, self.total, self.count = self.total, 0, 0
        if abs(total) < dead_zone_votes(self.block, self.dead_zone):
            self.still += 1
            self.still_longest = self.still_longest + 1 if self.block >= self.longest else 0
            if self.halve and self.step > 1:
                self.step //= 2
            elif self.grow:
                self.block = min(2 * self.block, self.longest)
            return False
        direction = 1 if total > 0 else -1
        self.still_longest = 0
        if self.direction and direction != self.direction:
            if self.halve and self.step > 1:
                self.step //= 2
            elif self.block >= self.longest:
                self.reversals_longest += 1
            else:
                self.block = min(2 * self.block, self.longest)
        self.direction = direction
        code = int(np.clip(self.code + direction * self.step, 0, self.top))
        moved, self.code = code != self.code, code
        self.still = 0 if moved else self.still + 1
        return moved


def pole_weights(table, taps=REGRESSOR_TAPS, bits=REGRESSOR_BITS):
    """Whole-number weights W_m of the pole regressor g(n-1) ~ sum W_m d(n-3-m), as the logic holds them: the
    realised tail filtered by itself normalised (the 1/D filter of the tail estimate), scaled to bits bits."""
    table = np.asarray(table, dtype=float)
    kernel = np.convolve(table / table[0], table)[:taps] if table[0] else np.zeros(taps)
    if kernel.max() <= 0:
        return np.zeros(taps, dtype=int)
    return np.round(kernel / kernel.max() * (2 ** bits - 1)).astype(int)


def equalise_chunk(y, d, sent, begin, end, coefficients, h1_v):
    """Decisions of bits begin .. end-1 into d (offset by len(coefficients) + 2, earlier ones already there).

    The sent bits are tried as the decisions first, with the tail and h1 from them in one vectorised step. If
    the slicers agree with every one of them the guess was right, because each decision depends only on
    earlier ones; otherwise the chunk is decided again bit by bit. h1_v is one threshold or one for each bit.
    Returns (tail, y_eq) of the chunk."""
    h1_v = np.broadcast_to(np.asarray(h1_v, dtype=float), (end - begin,))
    taps = len(coefficients)
    offset = taps + 2
    window = np.concatenate([d[offset + begin - taps - 2:offset + begin], sent[begin:end]])
    tail = np.convolve(window, np.concatenate([[0.0, 0.0], coefficients]))[taps + 2:taps + 2 + end - begin]
    y_eq = y[begin:end] - tail
    decided = np.where(y_eq - h1_v * window[taps + 1:-1] > 0, 1.0, -1.0)
    if np.array_equal(decided, sent[begin:end]):
        d[offset + begin:offset + end] = decided
        return tail, y_eq
    for n in range(begin, end):
        here = offset + n
        tail[n - begin] = np.dot(coefficients, d[here - 2:here - 2 - taps:-1])
        y_eq[n - begin] = y[n] - tail[n - begin]
        d[here] = 1.0 if y_eq[n - begin] - h1_v[n - begin] * d[here - 1] > 0 else -1.0
    return tail, y_eq


def settle_ui(trajectory, names=("amp", "pole"), final=None):
    """The UI after which every named code stays within one step of its final value."""
    final = final or {name: trajectory[name][-1] for name in names}
    outside = [index for index in range(len(trajectory["ui"]))
               if any(abs(trajectory[name][index] - final[name]) > 1 for name in names)]
    if not outside:
        return 0
    return int(trajectory["ui"][outside[-1] + 1])


def adapt(lane, bits, codes, start=None, noise_v=1e-3, jitter_s=8e-12, seed=1, total_ui=4 * 65536, phase=0,
          weights=None, dead_zone=2.0, after_exit="hold", latency_words=LATENCY_WORDS, blank_words=BLANK_WORDS):
    """Adaptation of dLev, h1, tail amplitude and tail pole, as the logic runs it, on the lane sampled at the
    strobe and VREF codes (codes = {"coarse", "fine_even", "fine_odd", "vref", "shift"}), with noise_v rms
    Gaussian input noise and jitter_s rms Gaussian strobe jitter on every sample.

    The bits are read in words of WORD_UI, the first word starting 2 phase bits after the decision history
    (phase 0 to 3 places the word boundary against the even bits). After WARM_WORDS, acquisition moves dLev with
    e(n) and h1 with e(n) p, p = d(n-1) the error slicer's pattern, which alternates every ACQUIRE_WORDS words,
    steps from 8 and 4 codes halving on each reversal or still block, then blocks doubling from 16 to 64
    votes. It ends when both step by one code and have stood still for two blocks or reversed twice at 64, or
    after ACQUIRE_LIMIT_WORDS. The tail phase holds h1, takes the pattern d(n) = d(n-1) = 1, keeps dLev tracking
    with e(n), and moves the amplitude with e(n) d(n-2) and the pole with e(n) sign(g(n-1)). The amplitude steps
    from AMP_FIRST_STEP codes, halving on each reversal or still block, then its blocks double from 16 to 512
    votes on each reversal. The pole takes no votes until the amplitude's step is down to one, then steps by one
    code, its blocks doubling on each reversal and on each block inside the dead zone. The pole votes zero while
    the amplitude is below POLE_AMPLITUDE_FLOOR, and it freezes after two reversals at 512 or POLE_STILL_BLOCKS
    blocks in a row inside the dead zone at 512. When neither tail code has moved for QUIET_VOTES votes, or
    after TAIL_LIMIT_WORDS words in the tail, the tail codes hold and dLev and h1 are refined with the pattern
    alternating again, one code a step in blocks of 64 votes, because h1 acquired under the mid-code tail is off
    by several codes. A block of 64 spans both patterns, where a block of 16 could sit inside the dead zone with
    only one pattern's votes decisive. The refinement ends like the acquisition, or after REFINE_LIMIT_WORDS, and
    the logic then holds every code (after_exit "hold"). For drift tests "amplitude" holds only the pole and goes
    on adapting the amplitude and dLev, and "free" holds nothing. Votes are passed over for blank_words words
    after the error threshold changes, and a code change reaches the lane latency_words words after its word.
    The thresholds settle with the lane's threshold_tau_s, the samples of a word taken 1 to 8 UI after its
    codes.

    The regressors follow SM-LMS (Pole-Zero Decision Feedback Equalization with a Rapidly Converging Adaptive
    IIR Algorithm, Section III-C.2, eq. 9a-9d) with tau = 2, C(z) = c0 and D(z) = 1 - p z^-1: eq. 9d moves c0
    with e(i) s(i-2), and eq. 9a and 9c move the pole with e(i) g(i-1), g = (1/D)[y - s]. The logic sees only
    the sign of e, so y - s is replaced by the tail that the current codes cancel, and the realised tail of the
    current pole code stands for the impulse response of 1/D, which gives g(n-1) = sum W_m d(n-3-m) with the
    weights of pole_weights (or weights[pole] when given). A zero sum votes 0.

    Returns a dict: trajectory {"ui", "dlev", "h1", "amp", "pole"} (the start and each change as the lane sees
    it), final codes, acquired_ui, tail_exit_ui, tail_limited (True when the tail ended on TAIL_LIMIT_WORDS,
    False when it went quiet, None when it did not end), done_ui (the normal end after the refinement, None on
    time-out), tail_settle_ui, pole_frozen_ui and errors (decisions that differ from the bits).

    The limit is there because an amplitude whose best value lies midway between two codes can move by one
    code in most blocks of 512 votes for ever, so the quiet count alone may never end the tail."""
    start = dict(MID_CODES, **(start or {}))
    rng = np.random.default_rng(seed)
    count = min(len(bits), total_ui)
    bits = np.asarray(bits[:count], dtype=int)
    sent = _levels(bits)
    jitter = jitter_s * rng.standard_normal(count) if jitter_s else None
    y = lane.sample_phases(bits, codes, jitter=jitter) + noise_v * rng.standard_normal(count)

    dlev = Vote(start["dlev"], DLEV_MAX, block=16, longest=64, step=8, halve=True, dead_zone=dead_zone)
    h1 = Vote(start["h1"], H1_MAX, block=16, longest=64, step=4, halve=True, dead_zone=dead_zone)
    amp = Vote(start["amp"], AMP_MAX, step=AMP_FIRST_STEP, halve=True, dead_zone=dead_zone)
    pole = Vote(start["pole"], POLE_MAX, dead_zone=dead_zone, grow=True)
    votes = {"dlev": dlev, "h1": h1, "amp": amp, "pole": pole}

    taps = TAIL_TAPS
    offset = taps + 2
    d = np.concatenate([np.full(offset, sent[0]), np.zeros(count)])     # decisions, offset by taps + 2
    d[offset:offset + taps] = sent[:taps]
    first = taps + 2 * (phase % 4)
    error_parity = _parity("even", codes.get("shift", 0))
    regressor = {}

    lane_codes = {name: vote.code for name, vote in votes.items()}
    pending = []
    trajectory = {"ui": [0], **{name: [code] for name, code in lane_codes.items()}}
    state, word_in_state, chunk_words, blank = "warm", 0, 0, 0
    pattern = 1
    tau = lane.threshold_tau_s or {}
    err_dac, h1_dac = Threshold(tau.get("err")), Threshold(tau.get("h1"))
    sample_times = (np.arange(WORD_UI) + 1) * UI
    acquired_ui = tail_exit_ui = done_ui = frozen_ui = tail_limited = None
    errors = quiet = 0
    cache = {}

    for begin in range(first, count, WORD_UI):
        end = min(begin + WORD_UI, count)
        word = (begin - first) // WORD_UI
        while pending and pending[0][0] <= word:
            lane_codes = pending.pop(0)[1]
            for name in votes:
                trajectory[name].append(lane_codes[name])
            trajectory["ui"].append(begin)

        # decisions and error samples at the codes the lane holds
        key = (lane_codes["amp"], lane_codes["pole"])
        if key not in cache:
            cache[key] = lane.tail(*key)
        if lane_codes["pole"] not in regressor:
            table = lane.tail_table[lane_codes["pole"]]
            regressor[lane_codes["pole"]] = np.asarray(weights[lane_codes["pole"]] if weights is not None
                                                       else pole_weights(table), dtype=float)
        times = sample_times[:end - begin]
        h1_v = h1_dac.follow(lane.h1(lane_codes["h1"]), times, WORD_UI * UI)
        _, y_eq = equalise_chunk(y, d, sent, begin, end, cache[key], h1_v)
        errors += int(np.sum(d[offset + begin:offset + end] != sent[begin:end]))
        threshold = err_dac.follow(lane.error_threshold(lane_codes["dlev"], lane_codes["h1"], pattern), times,
                                   WORD_UI * UI)
        e = error_sign(y_eq, d[offset + begin:offset + end], d[offset + begin - 1:offset + end - 1],
                       np.arange(begin, end) % 2 == error_parity, threshold, pattern)

        # votes of the word
        moved = False
        if state in ("acquire", "tail", "refine", "drift") and blank == 0:
            weight = regressor[lane_codes["pole"]]
            for position in np.flatnonzero(e):
                n = begin + position
                sign_e = e[position]
                moved |= dlev.add(sign_e)
                if state in ("acquire", "refine"):
                    moved |= h1.add(sign_e * pattern)
                    continue
                here = offset + n
                quiet += 1
                g = np.dot(weight, d[here - 3:here - 3 - len(weight):-1])
                pole_vote = 0.0 if g == 0 or amp.code < POLE_AMPLITUDE_FLOOR else sign_e * np.sign(g)
                if amp.add(sign_e * d[here - 2]):
                    moved, quiet = True, 0
                # The pole takes no votes while the amplitude still walks in coarse steps.
                if amp.step == 1 and pole.add(pole_vote):
                    moved, quiet = True, 0
        if moved:
            pending.append((word + latency_words, {name: vote.code for name, vote in votes.items()}))

        # phase of the logic at the end of the word
        blank = max(blank - 1, 0)
        word_in_state += 1
        if state == "warm" and word_in_state >= WARM_WORDS:
            state, word_in_state, chunk_words = "acquire", 0, 0
        elif state == "acquire":
            chunk_words += 1
            if chunk_words == ACQUIRE_WORDS:
                chunk_words = 0
                settled = all(vote.step == 1 and (vote.still >= 2 or vote.reversals_longest >= 2)
                              for vote in (dlev, h1))
                if settled or word_in_state >= ACQUIRE_LIMIT_WORDS:
                    state, acquired_ui, pattern, quiet, word_in_state = "tail", end, 1, 0, 0
                    dlev = votes["dlev"] = Vote(dlev.code, DLEV_MAX, block=dlev.block, dead_zone=dead_zone)
                else:
                    pattern = -pattern
                blank = blank_words
        elif state in ("tail", "drift"):
            if (pole.reversals_longest >= 2 or pole.still_longest >= POLE_STILL_BLOCKS) and not pole.frozen:
                pole.frozen, frozen_ui = True, end
            if state == "tail" and (quiet >= QUIET_VOTES or word_in_state >= TAIL_LIMIT_WORDS):
                tail_limited = quiet < QUIET_VOTES
                state, tail_exit_ui, word_in_state, chunk_words = "refine", end, 0, 0
                if after_exit != "free" and not pole.frozen:
                    pole.frozen, frozen_ui = True, end
                dlev = votes["dlev"] = Vote(dlev.code, DLEV_MAX, block=64, longest=64, dead_zone=dead_zone)
                h1 = votes["h1"] = Vote(h1.code, H1_MAX, block=64, longest=64, dead_zone=dead_zone)
                pattern, blank = -1, blank_words
        elif state == "refine":
            chunk_words += 1
            if chunk_words == ACQUIRE_WORDS:
                chunk_words = 0
                settled = all(vote.still >= 2 or vote.reversals_longest >= 2 for vote in (dlev, h1))
                if settled or word_in_state >= REFINE_LIMIT_WORDS:
                    done_ui, pattern = end, 1
                    if after_exit == "hold":
                        state = "done"
                        for vote in votes.values():
                            vote.frozen = True
                    else:
                        state = "drift"
                        dlev = votes["dlev"] = Vote(dlev.code, DLEV_MAX, dead_zone=dead_zone)
                else:
                    pattern = -pattern
                blank = blank_words

    for name, vote in votes.items():
        trajectory[name].append(vote.code)
    trajectory["ui"].append(count)
    final = {name: vote.code for name, vote in votes.items()}
    return {"trajectory": trajectory, "final": final, "acquired_ui": acquired_ui, "tail_exit_ui": tail_exit_ui,
            "tail_limited": tail_limited, "done_ui": done_ui, "pole_frozen_ui": frozen_ui,
            "tail_settle_ui": settle_ui(trajectory), "errors": errors}


# EYE

def feedback(lane, bits, codes, idle=None):
    """What the selected slicer subtracts with correct decisions: sum_k c_k d(n-k) + h1 d(n-1), the decisions
    before the list all at the idle bit (default bits[0])."""
    d = _levels(bits)
    before = d[0] if idle is None else 2.0 * idle - 1.0
    previous = np.concatenate([[before], d[:-1]])
    return tail_sum(d, lane.tail(codes["amp"], codes["pole"]), before) + lane.h1(codes["h1"]) * previous


def clk0_bits(count, shift=0):
    """True for the bits that clk0 samples."""
    return np.arange(count) % 2 == _parity("even", shift)


def _phase_mask(count, phase, skip, shift=0):
    mask = np.zeros(count, dtype=bool)
    parity = _parity(phase, shift)
    mask[skip + (skip + parity) % 2::2] = True
    return mask


def _windows(mask):
    """Contiguous runs of True as (first, last) index pairs."""
    edges = np.diff(np.concatenate([[0], mask.astype(int), [0]]))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def _eye_centre(instants, openings, near, within=0.98):
    """Centre of the best eye over sampling instants: the middle of the window where the opening is at least
    half its best, taking among windows whose peak is at least `within` of the best the one nearest to near."""
    order = np.argsort(instants)
    t, opening = instants[order], openings[order]
    best = opening.max()
    if best <= 0:
        return float(t[np.argmax(opening)])
    runs = [(t[first], t[last], opening[first:last + 1].max()) for first, last in _windows(opening >= best / 2)]
    runs = [run for run in runs if run[2] >= within * best]
    centres = np.array([(left + right) / 2 for left, right, _ in runs])
    return float(centres[np.argmin(np.abs(centres - near))])


def eye_scan(lane, bits, codes, skip=64, shifts=(-1, 0, 1, 2)):
    """Eye height at the slicer input on the selected branch for every strobe and VREF code, and the chosen codes.

    codes gives the tail and threshold codes {"amp", "pole", "h1"}; decisions are the bits. A clock edge takes
    the bit whose eye it falls in, so at each instant the opening is the best over the bit shifts tried (see
    Lane.sample_phases). Heights are {"even": H[vref, coarse, fine], "odd": ...} = 2 min(upper, lower), the
    margins of the ones above and the zeros below the threshold, negative when closed. Openings
    {"even": O[coarse, fine], ...} = upper + lower, and shifts {"even": S[coarse, fine], ...}.

    Choice: each phase's target instant is the centre of its best eye over all (coarse, fine) instants (see
    _eye_centre; the even eye nearest the middle of the scan, the odd eye nearest the even target). The coarse
    code is shared, so it is the one whose nearest fine codes put both phases closest to their targets; VREF is
    then the code with the largest smaller height of the two phases at those codes. The chosen shift is the
    even phase's at its codes."""
    bits = np.asarray(bits, dtype=int)
    d = _levels(bits)
    subtract = feedback(lane, bits, codes)
    middle = len(lane.vref_v) // 2
    vref_shift = lane.gain * (lane.vref_v / lane.attenuation - lane.vref_pad(middle))
    coarse_count = len(lane.coarse_delay_s)
    heights, openings, instants, best_shift = {}, {}, {}, {}
    for phase in ("even", "odd"):
        fine_count = len(lane.fine_s[phase])
        upper = np.full((coarse_count, fine_count), -np.inf)
        lower = np.full((coarse_count, fine_count), -np.inf)
        instants[phase] = np.array([[lane.instant(phase, coarse, fine) for fine in range(fine_count)]
                                    for coarse in range(coarse_count)])
        best_shift[phase] = np.zeros((coarse_count, fine_count), dtype=int)
        for shift in shifts:
            mask = _phase_mask(len(bits), phase, skip, shift)
            ones, zeros = mask & (d > 0), mask & (d < 0)
            for coarse in range(coarse_count):
                for fine in range(fine_count):
                    relative = instants[phase][coarse, fine] - shift * UI
                    if relative < 0:
                        continue
                    z = lane.sample(bits, relative, middle) - subtract
                    high, low = z[ones].min(), -z[zeros].max()
                    if high + low > upper[coarse, fine] + lower[coarse, fine]:
                        upper[coarse, fine], lower[coarse, fine] = high, low
                        best_shift[phase][coarse, fine] = shift
        openings[phase] = upper + lower
        heights[phase] = 2 * np.minimum(upper[None] - vref_shift[:, None, None],
                                        lower[None] + vref_shift[:, None, None])

    span = instants["even"]
    even = _eye_centre(span.ravel(), openings["even"].ravel(), (span.min() + span.max()) / 2)
    # The odd eye must share the coarse code, so it is the open eye nearest the even target, not the best one.
    odd = _eye_centre(instants["odd"].ravel(), openings["odd"].ravel(), even, within=0.5)
    best = None
    for coarse in range(coarse_count):
        fine_even = int(np.argmin(np.abs(instants["even"][coarse] - even)))
        fine_odd = int(np.argmin(np.abs(instants["odd"][coarse] - odd)))
        miss = max(abs(instants["even"][coarse, fine_even] - even), abs(instants["odd"][coarse, fine_odd] - odd))
        if best is None or miss < best[0] - 1e-15:
            best = (miss, coarse, fine_even, fine_odd)
    _, coarse, fine_even, fine_odd = best
    chosen = {"coarse": coarse, "fine_even": fine_even, "fine_odd": fine_odd,
              "shift": int(best_shift["even"][coarse, fine_even])}

    # VREF from the heights at the chosen instants, each code sampled on its own (the front end compresses)
    chosen["vref"] = int(np.argmax([_height_at(lane, bits, dict(codes, **chosen, vref=vref), skip)
                                    for vref in range(len(lane.vref_v))]))
    return {"codes": chosen, "targets": {"even": even, "odd": odd}, "heights": heights, "openings": openings,
            "instants": instants, "shifts": best_shift}


def _height_at(lane, bits, codes, skip):
    """The smaller of the two phases' 2 min(upper, lower) at the codes' sampling instants and VREF."""
    found = margins(lane, bits, codes, [0.0], skip)
    return min(2 * m[:, 0].min() for m in found.values())


def margins(lane, bits, codes, offsets, skip=64, idle=None):
    """Signed margins m[n, i] = s(n) z(n) of each bit of each phase with the sampling instant moved by
    offsets[i] from the chosen one, at the chosen VREF; positive means decided right."""
    bits = np.asarray(bits, dtype=int)
    d = _levels(bits)
    subtract = feedback(lane, bits, codes)
    result = {}
    for phase, instant in lane.sampling_instants(codes).items():
        mask = _phase_mask(len(bits), phase, skip, codes.get("shift", 0))
        z = np.array([lane.sample(bits, instant + offset, codes["vref"], idle) - subtract for offset in offsets])
        result[phase] = d[mask][:, None] * z[:, mask].T
    return result


def eye(lane, bits, codes, skip=64, resolution=128, idle=None):
    """Eye at the chosen codes (codes holds the strobe, VREF, shift, threshold and tail codes).

    height_v: min over phases of (lowest one - highest zero) at the sampling instants. width_ui: min over
    phases of the span of sampling offsets around the chosen instant where every bit is decided right at the
    chosen VREF. Per phase also margin_v, the smallest distance of a bit from the threshold, and
    upper_v and lower_v, the smallest distances of the ones above and the zeros below it."""
    offsets = np.linspace(-UI, UI, 2 * resolution + 1)
    found = margins(lane, bits, codes, offsets, skip, idle)
    d = _levels(bits)
    result = {}
    for phase, m in found.items():
        sent = d[_phase_mask(len(bits), phase, skip, codes.get("shift", 0))]
        z = m[:, resolution] * sent
        height = z[sent > 0].min() - z[sent < 0].max()
        left, right = _open_span(offsets, m.min(axis=0), resolution)
        result[phase] = {"height_v": float(height), "margin_v": float(m[:, resolution].min()),
                         "upper_v": float(z[sent > 0].min()), "lower_v": float(-z[sent < 0].max()),
                         "width_ui": (right - left) / UI}
    result["height_v"] = min(result["even"]["height_v"], result["odd"]["height_v"])
    result["width_ui"] = min(result["even"]["width_ui"], result["odd"]["width_ui"])
    return result


def _open_span(offsets, values, centre, level=0.0):
    """Span around offsets[centre] where values stay above level, ends interpolated; (0, 0) if closed there."""
    above = values > level
    if not above[centre]:
        return 0.0, 0.0
    left = centre
    while left > 0 and above[left - 1]:
        left -= 1
    right = centre
    while right < len(values) - 1 and above[right + 1]:
        right += 1
    t_left, t_right = offsets[left], offsets[right]
    if left > 0:
        t_left = np.interp(level, [values[left - 1], values[left]], [offsets[left - 1], offsets[left]])
    if right < len(values) - 1:
        t_right = np.interp(level, [values[right + 1], values[right]], [offsets[right + 1], offsets[right]])
    return float(t_left), float(t_right)


# TIMING MARGIN

def bathtub(offsets, bit_margins, noise_v, jitter_s, ber=1e-12, points=361):
    """Error rate against sampling offset from each bit's margin with Gaussian tails.

    BER(t) = mean over bits of the integral of phi(j) Q(m_n(t + j) / noise) over the strobe jitter j.
    Returns {"offsets", "ber", "left_s", "right_s", "width_s", "width_ui"}; the width is the span around the
    lowest rate where the rate stays at or below ber, its ends interpolated in log10(rate)."""
    offsets = np.asarray(offsets, dtype=float)
    bit_margins = np.atleast_2d(np.asarray(bit_margins, dtype=float))
    if jitter_s > 0:
        jitter = np.linspace(-9, 9, points) * jitter_s
        weight = np.exp(-0.5 * (jitter / jitter_s) ** 2)
        weight /= weight.sum()
    else:
        jitter, weight = np.zeros(1), np.ones(1)
    shifted = offsets[:, None] + jitter[None, :]
    rate = np.zeros(len(offsets))
    for margin in bit_margins:
        m = np.interp(shifted, offsets, margin)
        wrong = special.ndtr(-m / noise_v) if noise_v > 0 else (m <= 0).astype(float)
        rate += wrong @ weight
    rate /= len(bit_margins)
    logs = np.log10(np.maximum(rate, 1e-300))
    centre = int(np.argmin(logs))
    left, right = _open_span(offsets, -logs, centre, -np.log10(ber))
    return {"offsets": offsets, "ber": rate, "left_s": left, "right_s": right, "width_s": right - left,
            "width_ui": (right - left) / UI}


def timing_margin(lane, bits, codes, noise_v=1e-3, jitter_s=8e-12, ber=1e-12, skip=64, resolution=128):
    """Width of the bathtub at ber for each phase and the smaller of the two, in UI. The rate is an estimate
    that assumes noise_v rms Gaussian input noise and jitter_s rms Gaussian strobe jitter."""
    offsets = np.linspace(-UI, UI, 2 * resolution + 1)
    found = margins(lane, bits, codes, offsets, skip)
    result = {phase: bathtub(offsets, m, noise_v, jitter_s, ber) for phase, m in found.items()}
    result["width_ui"] = min(result["even"]["width_ui"], result["odd"]["width_ui"])
    return result
