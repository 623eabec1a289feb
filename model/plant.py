import numpy as np

from model.lane_model import UI, WORD_UI, Threshold

LANES = 8
SLICERS = ("ep", "em", "op", "om", "err")
TRIM_MID = 32
TRIM_STEP_V = 1.5e-3
TAIL_TAPS = 40
AMP_MAX = 63
# Offset calibration with the termination left on trims this much into every slicer at tt (the design review's
# DR-2 case: 40 uA through the short).
TERMINATION_ON_ERROR_V = 11e-3
# Where each lane starts in a pattern, so that the lanes carry different data.
LANE_STRIDE = 4099
WORD_S = WORD_UI * UI
# Bit b of a step is sampled (b + 1) UI after the codes that the step reads were set. With two steps of latency the
# logic then captures an error sample 10.6 to 14.4 ns after it was taken, where the transistor lane's demultiplexer
# words reach the logic 10.5 to 14.3 ns after theirs (ss_125C_1v71, schematic with the summing node extracted).
SAMPLE_S = (np.arange(8) + 1) * UI
LATENCY = 2


def position_fields(position):
    """A start position 0..15 as the divider phase (0..3), the gearbox phase (0, 1) and whether the group of
    eight bits starts with a clk180 sample (odd_first)."""
    if not 0 <= position < 16:
        raise ValueError(f"start position {position} is outside 0..15")
    return position & 3, (position >> 2) & 1, position >> 3


class BytePlant:
    """The eight slices of a byte as the logic sees them. Every lane is the stated model's lane (a case written by
    scripts/write_logic_case.py); the lanes differ in their start positions, planted slicer offsets (8 dicts of
    volts at the slicer input by slicer name), their place in the data and their noise. The threshold DACs of each
    lane settle on their codes with the case's time constants."""

    def __init__(self, case, positions, offsets=None, zq_ohm=200.0, noise_v=1e-3, seed=1, latency=LATENCY):
        tables = case["plant"]
        self.termination_ohm = np.asarray(tables["termination_ohm"], dtype=float)
        self.h1_step_v = float(tables["h1_step_v"])
        self.err_step_v = float(tables["err_step_v"])
        if "threshold_tau_s" not in tables:
            raise ValueError("the case has no threshold_tau_s: write it again with scripts/write_logic_case.py")
        tau_s = {name: {way: float(tables["threshold_tau_s"][name][way]) for way in ("up", "down")}
                 for name in ("h1", "err")}
        if min(min(pair.values()) for pair in tau_s.values()) <= 0:
            raise ValueError(f"threshold time constants {tau_s} must be positive")
        self.dacs = {name: Threshold(tau) for name, tau in tau_s.items()}      # each lane's DAC outputs, volts
        self.settled_on = self.settled_levels = None
        self.tail_table = {int(pole): np.asarray(taps, dtype=float) for pole, taps in tables["tail_v"].items()}
        if any(len(taps) != TAIL_TAPS for taps in self.tail_table.values()):
            raise ValueError(f"the tail table must hold {TAIL_TAPS} taps a pole code")
        self.shift = int(tables["shift"])
        self.marker = int(tables["marker"])
        self.tables = {}
        for entry in tables["samples"]:
            key = (entry["coarse"], entry["fine_even"], entry["fine_odd"], entry["vref"])
            self.tables[key] = {name: np.asarray(values, dtype=float) * tables["sample_step_v"]
                                for name, values in entry.items() if isinstance(values, list)}
        self.zq_ohm = float(zq_ohm)
        self.noise_v = float(noise_v)
        if len(positions) != LANES:
            raise ValueError(f"{len(positions)} start positions for {LANES} lanes")
        self.positions = [int(position) for position in positions]
        offsets = offsets or [{} for _ in range(LANES)]
        unknown = {name for lane in offsets for name in lane} - set(SLICERS)
        if unknown:
            raise ValueError(f"unknown slicers {sorted(unknown)}")
        self.offsets = np.array([[lane.get(name, 0.0) for name in SLICERS] for lane in offsets])

        # The sent index of local bit b is b + base, and clk0 takes the local bits of parity odd_first.
        self.odd_first = np.zeros(LANES, dtype=int)
        self.base = np.zeros(LANES, dtype=int)
        parity = self.shift % 2
        for lane, position in enumerate(self.positions):
            divider, gearbox, odd_first = position_fields(position)
            self.odd_first[lane] = odd_first
            self.base[lane] = parity + 2 * divider + 8 * gearbox - odd_first
        self.rows = np.arange(LANES)[:, None]
        self.columns = np.arange(8)[None, :] + self.base[:, None]

        self.rng = np.random.default_rng(seed)
        self.pattern = "ones"
        self.cache = {}
        self.coefficients = {}
        self.step_count = 0
        self.ring = np.ones((LANES, 4096))                            # decisions, +1 / -1, by local bit
        self.filled = TAIL_TAPS + 2
        self.last_codes = self.last_settings = None
        self.lane_cache = {}
        self.queue = []
        self.latency = int(latency)
        self.violations = []
        self.cal_seen = False

    # ZQ

    def zq_cmp(self, code):
        """1 when the quarter-scale replica at code (four times the termination's resistance) is stronger than
        the ZQ resistor."""
        if not 0 <= code < len(self.termination_ohm):
            raise ValueError(f"termination code {code} is outside the table")
        return int(4.0 * self.termination_ohm[code] < self.zq_ohm)

    # DATA

    def samples(self, vref, strobe):
        """y at the slicer input over two periods of the current pattern, as [lane, bit]. Each lane starts at its
        own place in the pattern."""
        key = (self.pattern, vref, strobe)
        if key not in self.cache:
            rows = []
            for lane in range(LANES):
                table = self.tables.get((*strobe, vref[lane]), {})
                if self.pattern not in table:
                    raise ValueError(f"the case has no {self.pattern} samples at strobe codes {strobe}, "
                                     f"VREF {vref[lane]}")
                values = table[self.pattern]
                rows.append(np.roll(values, -2 * LANE_STRIDE * lane % len(values)) if self.pattern != "marker"
                            else values)
            self.cache[key] = np.array(rows)
        return self.cache[key]

    def tail(self, amp, pole):
        key = (amp, pole)
        if key not in self.coefficients:
            self.coefficients[key] = amp / AMP_MAX * self.tail_table[pole]
        return self.coefficients[key]

    def step(self, codes):
        """The words of one 200 MHz cycle from the codes that the logic drives now, delayed by the slice's
        latency. Returns three lists of eight 4-bit words (even, odd, error), q0 the earliest."""
        self.check(codes)
        even, odd, err = self.decide(codes)
        self.queue.append((even, odd, err))
        while len(self.queue) > self.latency + 1:
            self.queue.pop(0)
        self.step_count += 1
        return self.queue[0] if len(self.queue) > self.latency else ([0] * LANES, [0] * LANES, [0] * LANES)

    def check(self, codes):
        self.cal_seen = self.cal_seen or bool(codes["cal"])
        if codes["term_en_b"] and not codes["cal"]:
            self.violation("termination off outside offset calibration")
        force = codes["cal_force"]
        if force & 3 == 3 or force & 12 == 12:
            self.violation(f"cal_force {force:04b} forces both branches of a phase")

    def violation(self, text):
        if text not in self.violations:
            self.violations.append(text)

    def settings(self, codes):
        """What the slicers need, made again only when the codes change: each lane's settings and the reversed
        tails of every lane as one array."""
        if codes is self.last_codes:
            return self.last_settings
        force = codes["cal_force"]
        lanes = [self.lane_settings(lane, tuple(codes["trim"][lane]), codes["amp"][lane], codes["pole"][lane], force)
                 for lane in range(LANES)]
        targets = {"h1": np.array(codes["h1"]) * self.h1_step_v, "err": np.array(codes["err_code"]) * self.err_step_v}
        self.last_codes = codes
        self.last_settings = (lanes, np.array([entry[2] for entry in lanes]), targets)
        return self.last_settings

    def thresholds(self, targets):
        """Each DAC's output at every bit of the step as lists [lane][bit], as it settles on the codes. Once every
        DAC sits on its code the same lists serve until the codes change."""
        if targets is self.settled_on:
            return self.settled_levels
        levels = {name: self.dacs[name].follow(target, SAMPLE_S, WORD_S).tolist() for name, target in targets.items()}
        settled = all(np.array_equal(self.dacs[name].level, target) for name, target in targets.items())
        self.settled_on = targets if settled else None
        self.settled_levels = {name: np.repeat(target[:, None], len(SAMPLE_S), axis=1).tolist()
                               for name, target in targets.items()} if settled else None
        return levels

    def lane_settings(self, lane, trims, amp, pole, force):
        """One lane's settings, kept by its codes, because the adaptation changes one lane at a time. For local
        bits 0 to 7 in turn: the slicer pair's offsets and forces (the clk0 or clk180 pair by the lane's parity),
        the taps through which the step's own earlier decisions reach the bit, and the bit's weight in the clk0 and
        the clk180 word. Then the error slicer's offset and the reversed tail. The thresholds are added as the
        DACs settle."""
        key = (lane, trims, amp, pole, force)
        if key in self.lane_cache:
            return self.lane_cache[key]
        shift = [offset + (trim - TRIM_MID) * TRIM_STEP_V for offset, trim in zip(self.offsets[lane].tolist(), trims)]
        # Index 0 holds the clk0 (even) slicers and index 1 the clk180 ones.
        upper = (shift[0], shift[2])
        lower = (shift[1], shift[3])
        force_upper = (bool(force & 1), bool(force & 4))
        force_lower = (bool(force & 2), bool(force & 8))
        reversed_tail = self.tail(amp, pole)[::-1]
        bits = []
        for j in range(8):
            phase = (j + int(self.odd_first[lane])) % 2
            weight = 1 << j // 2
            # Decision m of this step reaches bit j through the tap j - m places back (d(b-2) is the last tap).
            taps = [float(reversed_tail[TAIL_TAPS + 1 - j + m]) for m in range(j - 1)]
            bits.append((upper[phase], lower[phase], force_upper[phase], force_lower[phase], taps,
                         0 if phase else weight, weight if phase else 0))
        entry = (bits, shift[4], reversed_tail)
        self.lane_cache[key] = entry
        return entry

    def decide(self, codes):
        strobe = (codes["coarse"], codes["fine_even"], codes["fine_odd"])
        if codes["cal"]:
            y = np.full((LANES, 8), 0.0 if codes["term_en_b"] else TERMINATION_ON_ERROR_V)
        else:
            values = self.samples(tuple(codes["vref"]), strobe)
            y = values[self.rows, (self.columns + 8 * self.step_count) % values.shape[1]]
        y = y + self.noise_v * self.rng.standard_normal((LANES, 8))
        lanes, reversed_tail, targets = self.settings(codes)
        levels = self.thresholds(targets)

        # Decisions go into a ring of local bits. The tail of bit b is the dot product with d(b-41) .. d(b-2). The
        # part decided in earlier steps is taken for the eight bits at once, with this step's places still zero,
        # and each bit then takes out the step's own decisions before it, oldest first.
        if self.filled + 8 > self.ring.shape[1]:
            self.ring[:, :TAIL_TAPS + 2] = self.ring[:, self.filled - TAIL_TAPS - 2:self.filled]
            self.filled = TAIL_TAPS + 2
        start = self.filled
        self.ring[:, start:start + 8] = 0.0
        size = self.ring.itemsize
        windows = np.ndarray((LANES, 8, TAIL_TAPS), buffer=self.ring, offset=(start - TAIL_TAPS - 1) * size,
                             strides=(self.ring.strides[0], size, size))
        y_eq = (y - np.einsum("ljk,lk->lj", windows, reversed_tail)).tolist()
        previous = (self.ring[:, start - 1] > 0).tolist()

        even, odd, err, signs = [], [], [], []
        for (bits, error, _), row, last, h1_row, err_row in zip(lanes, y_eq, previous, levels["h1"], levels["err"]):
            even_word = odd_word = err_word = 0
            decided = []
            for value, (upper, lower, force_upper, force_lower, taps, clk0, clk180), h1, threshold in zip(
                    row, bits, h1_row, err_row):
                for sign, tap in zip(decided, taps):
                    value -= sign * tap
                last = value + (upper - h1 if force_upper or (not force_lower and last) else lower + h1) > 0
                decided.append(1.0 if last else -1.0)
                if last:
                    even_word += clk0
                    odd_word += clk180
                if value + error - threshold > 0:
                    err_word += clk0
            even.append(even_word)
            odd.append(odd_word)
            err.append(err_word)
            signs.append(decided)
        self.ring[:, start:start + 8] = signs
        self.filled = start + 8
        return even, odd, err


def trim_expected(offset_v):
    """The trim code, as a fraction, that cancels a planted offset."""
    return TRIM_MID - offset_v / TRIM_STEP_V
