import numbers

import numpy as np


# INPUT CHECKS

def _scalar(name, value, positive=False, minimum=None):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return value


def _count(name, value, minimum=0):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    value = int(value)
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return value


def _vector(name, value, length=None):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric vector: {error}") from None
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} is not a numeric vector (dtype {array.dtype})")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values, expected {length}")
    return array


def _bits(name, value, length=None):
    array = _vector(name, value, length)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _time(name, value):
    array = _vector(name, value)
    if array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(array) < 0) or array[-1] <= array[0]:
        raise ValueError(f"{name} must increase")
    return array


# BIT ALIGNMENT

def align(sent, received, max_shift, minimum=64):
    """Find the delay, in whole bits, of the received stream against the sent one.

    received[k] is compared with sent[k - shift] for every shift in 0..max_shift. The shift is chosen on a
    window of equal length for every shift (the overlap at max_shift), so a large shift does not win by
    comparing fewer bits, and a tie goes to the smallest shift. The data are never inverted in the search.
    Returns (shift, compared, errors), counted over the whole overlap at the chosen shift. Raises ValueError
    when that common window is shorter than minimum bits.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_shift = _count("max_shift", max_shift)
    minimum = _count("minimum", minimum, 1)

    window = min(sent.size, received.size - max_shift)
    if window < minimum:
        raise ValueError(f"overlap of {max(window, 0)} bits at shift {max_shift} is below the minimum of {minimum}")

    errors = [int(np.count_nonzero(received[shift:shift + window] != sent[:window]))
              for shift in range(max_shift + 1)]
    shift = int(np.argmin(errors))

    compared = min(sent.size, received.size - shift)
    wrong = int(np.count_nonzero(received[shift:shift + compared] != sent[:compared]))
    return shift, compared, wrong


# EYE AT THE SLICER INPUT

def eye(time, y, ui, t_first, bits, previous, h1, step):
    """Eye of the differential slicer input y(time) on the speculative branch that the previous bit selects.

    Bit n is sampled at t_first + n*ui + phase for every phase in [0, ui) in steps of step, with y
    interpolated linearly. The selected slicer's threshold is +h1 after a 1 and -h1 after a 0. At each phase
    the height is min over ones of (y - threshold) less max over zeros of (y - threshold). Returns a dict:
        height_v          largest height over phase
        centre_s          phase of that height, from t_first (middle of a flat top)
        middle_s          middle of the span where the height is at least half the largest, contiguous
                          around it and wrapping; it stays put on an eye whose top is nearly flat
        width_ui          span of phases with height > 0, contiguous around the centre and wrapping across
                          the UI boundary, as a fraction of the UI; zero crossings are interpolated
        phase_s           the phases scanned
        height_by_phase_v the height at each phase
        bits              the number of bits in the eye
    step must divide the UI into a whole number of phases.
    """
    time = _time("time", time)
    y = _vector("y", y, time.size)
    ui = _scalar("ui", ui, positive=True)
    t_first = _scalar("t_first", t_first)
    bits = _bits("bits", bits)
    previous = _bits("previous", previous, bits.size)
    h1 = _scalar("h1", h1)
    step = _scalar("step", step, positive=True)

    count = int(round(ui / step))
    if count < 2 or abs(count * step - ui) > 1e-6 * ui:
        raise ValueError(f"step {step} must divide the UI {ui} into two or more phases")
    if bits.all() or not bits.any():
        raise ValueError("bits must hold both ones and zeros")

    # samples, one row per bit
    phases = step * np.arange(count)
    instants = t_first + ui * np.arange(bits.size)[:, None] + phases[None, :]
    span = 1e-9 * ui
    if instants[0, 0] < time[0] - span or instants[-1, -1] > time[-1] + span:
        raise ValueError(f"sampling instants {instants[0, 0]:.4g} to {instants[-1, -1]:.4g} s lie outside "
                         f"the waveform, {time[0]:.4g} to {time[-1]:.4g} s")
    threshold = np.where(previous == 1, h1, -h1)
    margin = np.interp(instants, time, y) - threshold[:, None]

    heights = margin[bits == 1].min(axis=0) - margin[bits == 0].max(axis=0)

    # centre, middle of a flat top within 1 nV
    best = int(np.argmax(heights))
    top = heights >= heights[best] - 1e-9
    first, last = _run(top, best)
    middle = (first + last) / 2
    centre = step * (middle % count)

    # middle of the span at half the best height, contiguous around the best
    first, last = _run(heights >= heights[best] / 2, best) if heights[best] > 0 else (best, best)
    middle_s = step * (((first + last) / 2) % count)

    # width, contiguous around the centre
    if heights[best] <= 0:
        width = 0.0
    elif np.all(heights > 0):
        width = 1.0
    else:
        first, last = _run(heights > 0, best)
        before = heights[(first - 1) % count]
        after = heights[(last + 1) % count]
        inside = (last - first) * step
        inside += step * heights[first % count] / (heights[first % count] - before)
        inside += step * heights[last % count] / (heights[last % count] - after)
        width = inside / ui

    return {
        "height_v": float(heights[best]),
        "width_ui": float(width),
        "centre_s": float(centre),
        "middle_s": float(middle_s),
        "phase_s": phases,
        "height_by_phase_v": heights,
        "bits": int(bits.size),
    }


def _run(mask, index):
    """First and last index (unwrapped, first may be negative) of the circular run of True through index."""
    count = mask.size
    if mask.all():
        return 0, count - 1
    first = index
    while mask[(first - 1) % count]:
        first -= 1
    last = index
    while mask[(last + 1) % count]:
        last += 1
    return first, last


# ENERGY

def energy_pj_per_bit(time, i_vdd, vdd, i_vddq, vddq, i_term, bitrate, t_start, t_stop):
    """Receiver energy per bit in pJ over the window t_start..t_stop.

    Power is vdd*i_vdd + vddq*(i_vddq - i_term), averaged by the trapezoid rule with the currents interpolated
    at the window ends, then divided by the bit rate. i_term is the current into the termination's vddq pin.
    Every current is positive when drawn from its supply. Raises ValueError for a window outside the data,
    a current whose mean is negative (a sign convention slip), a termination current above the whole VDDQ
    current (i_term and i_vddq swapped), or a power that is not positive.
    """
    time = _time("time", time)
    i_vdd = _vector("i_vdd", i_vdd, time.size)
    i_vddq = _vector("i_vddq", i_vddq, time.size)
    i_term = _vector("i_term", i_term, time.size)
    vdd = _scalar("vdd", vdd, positive=True)
    vddq = _scalar("vddq", vddq, positive=True)
    bitrate = _scalar("bitrate", bitrate, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"window {t_start} to {t_stop} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start} to {t_stop} s lies outside the data, {time[0]} to {time[-1]} s")

    # window averages
    core = _mean(time, i_vdd, t_start, t_stop)
    io = _mean(time, i_vddq, t_start, t_stop)
    legs = _mean(time, i_term, t_start, t_stop)

    # Solver noise can leave a disabled termination or an idle VDDQ a little below zero, so 1 uA is allowed.
    slack = max(1e-6, 1e-3 * abs(io))
    for name, mean in (("i_vdd", core), ("i_vddq", io), ("i_term", legs)):
        if mean < -slack:
            raise ValueError(f"mean {name} is {mean:.4g} A, negative; currents drawn from a supply are positive")
    if io - legs < -slack:
        raise ValueError(f"termination current {legs:.4g} A exceeds the VDDQ current {io:.4g} A")

    power = vdd * core + vddq * (io - legs)
    if power <= 0:
        raise ValueError(f"power over the window is {power:.4g} W, not positive")
    return power / bitrate * 1e12


def _mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


# MODEL AGAINST TRANSISTORS

def agreement_pct(model, transistors):
    """Eye height disagreement |model - transistors| / transistors in percent, on the transistor figure.

    A transistor height of zero or below has no eye to compare with and raises ValueError.
    """
    model = _scalar("model", model)
    transistors = _scalar("transistors", transistors)
    if transistors <= 0:
        raise ValueError(f"transistor eye height {transistors} V is not open, nothing to compare")
    return abs(model - transistors) / transistors * 100


def centre_distance_ui(eye_centre_s, model_instant_s, ui):
    """Distance in UI of the transistor eye centre from the model's sampling instant, wrapped to
    [-0.5, 0.5) UI and returned as a magnitude. Both instants must share one time origin."""
    eye_centre_s = _scalar("eye_centre_s", eye_centre_s)
    model_instant_s = _scalar("model_instant_s", model_instant_s)
    ui = _scalar("ui", ui, positive=True)
    offset = (eye_centre_s - model_instant_s) / ui
    return float(abs((offset + 0.5) % 1.0 - 0.5))


# ERROR SAMPLE PAIRING

def error_pairing(errors, bits, previous, y_at_samples, threshold):
    """Check that demultiplexed error-slicer samples pair with the data they were taken on.

    For error sample n the expected output is 1 when y_at_samples[n] - threshold > 0, else 0, where
    y_at_samples[n] is the slicer input at the sampling instant of the sample's own bit and threshold is the
    error slicer's threshold (one value, or one per sample). bits and previous are that bit and the bit before
    it. Returns a dict:
        expected     the expected outputs (0/1 array)
        compared     the number of samples
        mismatches   samples whose error output differs from expected
        by_pattern   {(previous, bit): (samples, mismatches)}
        shifted      {-1: (compared, mismatches), 1: (...)} with every error sample paired with the
                     expected value one sample earlier or later; a right pairing gives far fewer
                     mismatches at 0 than at either neighbour
    """
    errors = _bits("errors", errors)
    bits = _bits("bits", bits, errors.size)
    previous = _bits("previous", previous, errors.size)
    y_at_samples = _vector("y_at_samples", y_at_samples, errors.size)
    if np.ndim(threshold) == 0:
        threshold = _scalar("threshold", threshold)
    else:
        threshold = _vector("threshold", threshold, errors.size)

    expected = (y_at_samples - threshold > 0).astype(np.int8)
    wrong = errors != expected

    by_pattern = {}
    for before in (0, 1):
        for bit in (0, 1):
            chosen = (previous == before) & (bits == bit)
            by_pattern[(before, bit)] = (int(chosen.sum()), int(wrong[chosen].sum()))

    shifted = {}
    if errors.size > 1:
        shifted[-1] = (errors.size - 1, int(np.count_nonzero(errors[1:] != expected[:-1])))
        shifted[1] = (errors.size - 1, int(np.count_nonzero(errors[:-1] != expected[1:])))

    return {
        "expected": expected,
        "compared": int(errors.size),
        "mismatches": int(wrong.sum()),
        "by_pattern": by_pattern,
        "shifted": shifted,
    }


# SAMPLING INSTANTS

def rising_edges(time, clock, level):
    """Times at which the clock rises through level, interpolated linearly. Raises when there are fewer than
    two."""
    time = _time("time", time)
    clock = _vector("clock", clock, time.size)
    level = _scalar("level", level)
    index = np.flatnonzero((clock[:-1] < level) & (clock[1:] >= level))
    if index.size < 2:
        raise ValueError(f"the clock crosses {level} V rising {index.size} times, too few to sample with")
    return time[index] + (level - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])


def nearest_edges(edges, expected, period):
    """The clock edge nearest each expected time. Raises when any edge lies half a period or more away, which
    means a missing clock edge or a wrong expectation."""
    edges = _time("edges", edges)
    expected = _vector("expected", expected)
    period = _scalar("period", period, positive=True)
    index = np.clip(np.searchsorted(edges, expected), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(expected - before <= after - expected, before, after)
    miss = np.abs(nearest - expected)
    if miss.max() >= period / 2:
        worst = int(np.argmax(miss))
        raise ValueError(f"no clock edge within half a period of {expected[worst]:.4g} s "
                         f"(nearest {miss[worst] * 1e12:.0f} ps away)")
    return nearest


def sampled_eye(time, y, instants, bits, thresholds):
    """Eye of y(time) sampled once per bit at the given instants, against each bit's threshold.

    Returns a dict: upper_v (lowest one above its threshold), lower_v (highest zero below its threshold, as a
    positive margin), height_v = upper_v + lower_v, offset_v = (upper_v - lower_v) / 2, which is positive when
    the data's vertical centre sits above the thresholds' centre, and bits."""
    time = _time("time", time)
    y = _vector("y", y, time.size)
    bits = _bits("bits", bits)
    instants = _vector("instants", instants, bits.size)
    if np.ndim(thresholds) == 0:
        thresholds = np.full(bits.size, _scalar("thresholds", thresholds))
    else:
        thresholds = _vector("thresholds", thresholds, bits.size)
    if bits.all() or not bits.any():
        raise ValueError("bits must hold both ones and zeros")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instants lie outside the waveform")
    margin = np.interp(instants, time, y) - thresholds
    upper = float(margin[bits == 1].min())
    lower = float(-margin[bits == 0].max())
    return {"upper_v": upper, "lower_v": lower, "height_v": upper + lower, "offset_v": (upper - lower) / 2,
            "bits": int(bits.size)}


def stream_delay(time, wave, level, instants, bits, span, step):
    """Delay of a logic stream against the bits it carries: wave is above level while the bit whose instant
    came last, delayed by D, is 1. D is searched from 0 to span in steps of step, and the delay whose stream
    agrees with the wave over the longest time wins. Returns (delay_s, agreement), agreement the fraction of
    the compared time that matched. The compared time runs from the first instant plus span to the last."""
    time = _time("time", time)
    wave = _vector("wave", wave, time.size)
    level = _scalar("level", level)
    bits = _bits("bits", bits)
    instants = _time("instants", instants) if bits.size > 1 else _vector("instants", instants)
    if instants.size != bits.size:
        raise ValueError(f"instants has {instants.size} values, expected {bits.size}")
    span = _scalar("span", span, positive=True)
    step = _scalar("step", step, positive=True)
    window = (time >= instants[0] + span) & (time <= instants[-1])
    if window.sum() < 2:
        raise ValueError("the waveform does not cover the bits' instants")
    t = time[window]
    weight = np.diff(np.concatenate([t, t[-1:]]))
    high = wave[window] > level
    best = (0.0, -1.0)
    for delay in np.arange(0.0, span, step):
        index = np.searchsorted(instants + delay, t, side="right") - 1
        agree = float(np.sum(weight * ((bits[np.clip(index, 0, None)] == 1) == high)) / np.sum(weight))
        if agree > best[1]:
            best = (float(delay), agree)
    return best
