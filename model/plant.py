import numpy as np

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


def position_fields(position):
    """A start position 0..15 as the divider phase (0..3), the gearbox phase (0, 1) and whether the group of
    eight bits starts with a clk180 sample (odd_first)."""
    if not 0 <= position < 16:
        raise ValueError(f"start position {position} is outside 0..15")
    return position & 3, (position >> 2) & 1, position >> 3


class BytePlant:
    """The eight slices of a byte as the logic sees them. Every lane is the stated model's lane (a case written by
    scripts/write_logic_case.py); the lanes differ in their start positions, planted slicer offsets (8 dicts of
    volts at the slicer input by slicer name), their place in the data and their noise."""

    def __init__(self, case, positions, offsets=None, zq_ohm=200.0, noise_v=1e-3, seed=1, latency=2):
        tables = case["plant"]
        self.termination_ohm = np.asarray(tables["termination_ohm"], dtype=float)
        self.h1_step_v = float(tables["h1_step_v"])
        self.err_step_v = float(tables["err_step_v"])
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

        self.rng = np.random.default_rng(seed)
        self.pattern = "ones"
        self.cache = {}
        self.coefficients = {}
        self.step_count = 0
        self.ring = np.ones((LANES, 4096))                            # decisions, +1 / -1, by local bit
        self.filled = TAIL_TAPS + 2
        self.last_codes = self.last_settings = None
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
        """Per-lane arrays that the slicers need, made again only when the codes change."""
        if codes is self.last_codes:
            return self.last_settings
        trims = np.asarray(codes["trim"], dtype=float)                        # [lane, slicer]
        shift = self.offsets + (trims - TRIM_MID) * TRIM_STEP_V
        h1 = np.asarray(codes["h1"], dtype=float) * self.h1_step_v
        force = codes["cal_force"]
        # Index 0 holds the clk0 (even) slicers and index 1 the clk180 ones, taken per lane by parity.
        upper = np.stack([shift[:, 0] - h1, shift[:, 2] - h1])
        lower = np.stack([shift[:, 1] + h1, shift[:, 3] + h1])
        force_upper = np.array([bool(force & 1), bool(force & 4)])
        force_lower = np.array([bool(force & 2), bool(force & 8)])
        reversed_tail = np.array([self.tail(codes["amp"][lane], codes["pole"][lane])[::-1] for lane in range(LANES)])
        error = shift[:, 4] - np.asarray(codes["err_code"], dtype=float) * self.err_step_v

        # The same per lane for even and odd local bits, each lane by its own parity.
        lanes = np.arange(LANES)
        by_bit = []
        for parity in (0, 1):
            phase = (parity + self.odd_first) % 2
            by_bit.append((upper[phase, lanes], lower[phase, lanes], force_upper[phase], force_lower[phase]))
        self.last_codes = codes
        self.last_settings = (by_bit, reversed_tail, error)
        return self.last_settings

    def decide(self, codes):
        local = 8 * self.step_count + np.arange(8)
        strobe = (codes["coarse"], codes["fine_even"], codes["fine_odd"])
        if codes["cal"]:
            y = np.full((LANES, 8), 0.0 if codes["term_en_b"] else TERMINATION_ON_ERROR_V)
        else:
            values = self.samples(tuple(codes["vref"]), strobe)
            y = values[np.arange(LANES)[:, None], (local[None, :] + self.base[:, None]) % values.shape[1]]
        y = y + self.noise_v * self.rng.standard_normal((LANES, 8))
        by_bit, reversed_tail, error_shift = self.settings(codes)

        # Decisions go into a ring of local bits. The tail of bit b is the dot product with d(b-41) .. d(b-2).
        if self.filled + 8 > self.ring.shape[1]:
            self.ring[:, :TAIL_TAPS + 2] = self.ring[:, self.filled - TAIL_TAPS - 2:self.filled]
            self.filled = TAIL_TAPS + 2
        decided = np.empty((LANES, 8), dtype=bool)
        errors = np.empty((LANES, 8), dtype=bool)
        for j in range(8):
            b = self.filled
            upper, lower, force_upper, force_lower = by_bit[j % 2]
            y_eq = y[:, j] - np.einsum("ij,ij->i", self.ring[:, b - TAIL_TAPS - 1:b - 1], reversed_tail)
            taken_upper = force_upper | (~force_lower & (self.ring[:, b - 1] > 0))
            decided[:, j] = np.where(taken_upper, y_eq + upper > 0, y_eq + lower > 0)
            errors[:, j] = y_eq + error_shift > 0
            self.ring[:, b] = np.where(decided[:, j], 1.0, -1.0)
            self.filled = b + 1

        weights = 1 << (np.arange(8) // 2)
        clk0 = (np.arange(8)[None, :] + self.odd_first[:, None]) % 2 == 0
        even = (decided & clk0) @ weights
        odd = (decided & ~clk0) @ weights
        err = (errors & clk0) @ weights
        return even.tolist(), odd.tolist(), err.tolist()


def trim_expected(offset_v):
    """The trim code, as a fraction, that cancels a planted offset."""
    return TRIM_MID - offset_v / TRIM_STEP_V
