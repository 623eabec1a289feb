import numpy as np

from model.channel import Channel, PARAMETERS, loaded_line

UI = 625e-12
STEP = UI / 128
MEMORY = 200e-9           # the line's slow tail and its echoes fade within this
TOLERANCE = 1e-7          # change of the line's history term between iterations, per volt of open level
ITERATIONS = 60
IMPEDANCE_POINTS = 65536
IMPEDANCE_STEP = 2e6

# BENCH DRAM DRIVER
# The law of benches/dram_driver.spice: a conductance c/(90 - 50c), 40 ohm at c = 1, with the control smoothed by
# 1 kohm and 29 fF and 250 fF on the driver's pad. The control ramps over 50 ps centred on each bit boundary.
DRIVER_ON_OHM = 40.0
DRIVER_SMOOTHING_S = 1e3 * 29e-15
DRIVER_PAD_F = 250e-15
CONTROL_EDGE_S = 50e-12


def driver_conductance(control):
    c = np.clip(control, 0.0, 1.0)
    return c / (90.0 - 50.0 * c)


def control_wave(bits, t, idle=None, periodic=False, edge=CONTROL_EDGE_S):
    """Driver control 1 - bit at the times t (s from the launch of bit 0), with linear ramps centred on every
    boundary. Before bit 0 the control sits at the idle bit's level (default bits[0]); a periodic list repeats."""
    bits = np.asarray(bits, dtype=int)
    count = len(bits)
    level = 1.0 - bits
    before = level[-1] if periodic else 1.0 - (bits[0] if idle is None else idle)
    index = np.floor(t / UI).astype(int)
    inside = t - index * UI
    if periodic:
        index %= count
        previous, following = level[index - 1], level[(index + 1) % count]
        here = level[index]
    else:
        here = np.where(index < 0, before, level[np.clip(index, 0, count - 1)])
        previous = np.where(index <= 0, before, level[np.clip(index - 1, 0, count - 1)])
        following = np.where(index < -1, before, level[np.clip(index + 1, 0, count - 1)])
    rising = np.clip((edge / 2 - inside) / edge, 0.0, 1.0)
    falling = np.clip((inside - (UI - edge / 2)) / edge, 0.0, 1.0)
    return here + (previous - here) * rising + (following - here) * falling


def smoothed(control, step, first=None):
    """The driver's RC on the control, exact for a piecewise constant input, from first (or from the end of
    one pass, for a periodic control)."""
    decay = np.full(len(control), np.exp(-step / DRIVER_SMOOTHING_S))
    if first is None:
        first = recurrence(decay, (1 - decay) * control, control[-1])[-1]
    return recurrence(decay, (1 - decay) * control, first)


def recurrence(decay, drive, first):
    """x[k] = decay[k] x[k-1] + drive[k] with x[-1] = first, by a doubling scan."""
    a = np.array(decay, dtype=float)
    b = np.array(drive, dtype=float)
    shift = 1
    while shift < len(a):
        b[shift:] += a[shift:] * b[:-shift]
        a[shift:] *= a[:-shift]
        a[a < 1e-100] = 0.0          # to keep the products out of the subnormal range
        shift *= 2
    return a * first + b


# PAD LOADS

def termination_load(resistance, capacitance):
    """A termination resistance with the pad's capacitance across it."""
    def impedance(frequency):
        return 1.0 / (1.0 / resistance + 2j * np.pi * np.asarray(frequency) * capacitance)
    return impedance


def admittance_load(frequency, conductance, capacitance):
    """The pad's measured admittance, conductance and capacitance interpolated in log frequency and held
    beyond the measured band."""
    logs = np.log(np.asarray(frequency, dtype=float))
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)

    def impedance(f):
        f = np.maximum(np.asarray(f, dtype=float), 1.0)
        log = np.log(f)
        return 1.0 / (np.interp(log, logs, conductance) + 2j * np.pi * f * np.interp(log, logs, capacitance))
    return impedance


# SWITCHED LINE

class SwitchedLine:
    """The bench DRAM driver at the near end of the channel and our pad as a linear load at the far end. The
    channel is the SPICE network of model/channel.py, which the transistor benches run.

    The driver is a conductance g(t) in parallel with its pad capacitance, so the near end obeys
    C dv/dt = i - g v, with v = V - Z_in * i for the line's input impedance Z_in. Superposing edge responses is
    wrong here: the open-drain far end turns every slow tail and echo into a function of the driver's state. The
    solution is iterated with Z_in = r0 + dZ, r0 its high-frequency value, so that each pass solves the node
    exactly for the history term dZ * i of the pass before. Voltages are per volt of the open level V."""

    def __init__(self, load, channel=None, near_capacitance=DRIVER_PAD_F):
        self.load = load
        self.channel = channel or Channel.from_dict(PARAMETERS)
        self.near_capacitance = near_capacitance

    def impedances(self, frequency):
        """The loaded line's input impedance and transimpedance at the frequencies. Above IMPEDANCE_POINTS
        frequencies they are interpolated from an even grid of IMPEDANCE_STEP, far finer than the 118 MHz
        ripple of the line's round trip, because the SPICE network is slow to evaluate."""
        frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
        if len(frequency) <= IMPEDANCE_POINTS:
            return loaded_line(self.channel, frequency, self.load, ladder=True)
        grid = np.arange(0.0, frequency[-1] + IMPEDANCE_STEP, IMPEDANCE_STEP)
        z_in, z_far = loaded_line(self.channel, np.maximum(grid, 1.0), self.load, ladder=True)
        return tuple(np.interp(frequency, grid, z.real) + 1j * np.interp(frequency, grid, z.imag)
                     for z in (z_in, z_far))

    def levels(self):
        """(high, low): the far end settled with the driver off and on."""
        z_in, z_far = self.impedances([1.0])
        current = 1.0 / (DRIVER_ON_OHM + z_in[0].real)
        return 1.0, 1.0 - z_far[0].real * current

    def waveform(self, bits, idle=None, periodic=False, step=STEP):
        """Far-end voltage on a grid of step, in time from the launch of bit 0, as (t, v). A transient starts half
        a UI before bit 0 from the line settled at the idle bit (default bits[0]) and runs MEMORY past the last
        bit; a periodic list gives one period of the steady state from t = 0."""
        bits = np.asarray(bits, dtype=int)
        if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("the bit list must hold two or more bits of 0 and 1")
        if periodic:
            count = int(round(len(bits) * UI / step))
            size = count
        else:
            count = int(np.ceil((len(bits) * UI + MEMORY) / step))
            size = count + int(np.ceil(MEMORY / step))
        idle = bits[0] if idle is None else idle
        t = np.arange(count) * step - (0.0 if periodic else UI / 2)
        control = control_wave(bits, t, idle, periodic)
        g = driver_conductance(smoothed(control, step, None if periodic else 1.0 - idle))

        # impedances on the transform's grid
        frequency = np.fft.rfftfreq(size, step)
        z_in, z_far = self.impedances(frequency)
        r0 = z_in[-1].real
        dz = z_in - r0

        # settled start of a transient
        if periodic:
            g_start = current_start = 0.0
        else:
            g_start = float(driver_conductance(1.0 - idle))
            current_start = g_start / (1.0 + g_start * z_in[0].real)
        v_start = 1.0 - z_in[0].real * current_start

        def history(current):
            spectrum = np.fft.rfft(current - current_start, size)
            return dz[0].real * current_start + np.fft.irfft(spectrum * dz, size)[:count]

        rate = (1.0 / r0 + g) / self.near_capacitance
        decay = np.exp(-rate * step)
        past = np.full(count, dz[0].real * current_start)
        for _ in range(ITERATIONS):
            settled = (1.0 - past) / (1.0 + r0 * g)
            drive = (1.0 - decay) * settled
            if periodic:
                trial = recurrence(decay, drive, 0.0)
                reach = recurrence(decay, np.zeros(count), 1.0)
                v = trial + reach * trial[-1] / (1.0 - reach[-1])
            else:
                v = recurrence(decay, drive, v_start)
            current = (1.0 - v - past) / r0
            update = history(current)
            change = np.max(np.abs(update - past))
            past = update
            if change < TOLERANCE:
                break
        else:
            raise RuntimeError(f"the switched line did not converge in {ITERATIONS} passes ({change:.2g} V)")
        current = (1.0 - v - past) / r0
        spectrum = np.fft.rfft(current - current_start, size)
        far = 1.0 - z_far[0].real * current_start - np.fft.irfft(spectrum * z_far, size)[:count]
        return t, far


# PAD AT THE ATTENUATOR INPUT

def transfer_from_table(frequency, real, imag):
    """A transfer function from measured points, interpolated in log frequency and held beyond the band."""
    logs = np.log(np.asarray(frequency, dtype=float))
    real = np.asarray(real, dtype=float)
    imag = np.asarray(imag, dtype=float)

    def transfer(f):
        log = np.log(np.maximum(np.asarray(f, dtype=float), 1.0))
        return np.interp(log, logs, real) + 1j * np.interp(log, logs, imag)
    return transfer


class PadModel:
    """Pad waveform at the attenuator input: the switched line's far end through the pad cell's series resistor
    (inner, a transfer from the pad to the inner node), mapped onto the settled levels v_low and v_high that the
    transistors give. The mapping absorbs what the linear load leaves out of the levels, the termination's own
    nonlinearity and the attenuator's current through the series resistor. levels gives the line's (high, low)
    that map onto them, when a changed line is to keep the mapping of the one that was characterised. dc_load,
    the pad's measured DC current against its voltage, bends the waveform between the levels (see bend)."""

    def __init__(self, line, v_low, v_high, inner=None, levels=None, dc_load=None, source_ohm=50.0):
        self.line = line
        self.v_low = float(v_low)
        self.v_high = float(v_high)
        self.inner = inner
        self.high, self.low = levels or line.levels()
        self.source_ohm = float(source_ohm)
        self.dc_load = None
        if dc_load is not None:
            v, current = (np.asarray(values, dtype=float) for values in dc_load)
            order = np.argsort(v)
            self.dc_load = (v[order], current[order])

    def bend(self, v):
        """The pad's own DC nonlinearity on a waveform whose levels are right but whose load is linear.

        The linear load draws the chord I_c(v) of the measured load current I(v) between the two levels. From a
        line of source_ohm, the same source voltage v + R I_c(v) then puts the real load at the v' that solves
        v' + R I(v') = v + R I_c(v)."""
        if self.dc_load is None:
            return v
        table_v, table_i = self.dc_load
        ends = np.interp([self.v_low, self.v_high], table_v, table_i)
        chord = ends[0] + (v - self.v_low) * (ends[1] - ends[0]) / (self.v_high - self.v_low)
        source = v + self.source_ohm * chord
        inverse = table_v + self.source_ohm * table_i
        inside = (source >= inverse[0]) & (source <= inverse[-1])
        return np.where(inside, np.interp(source, inverse, table_v), v)

    def waveform(self, bits, idle=None, periodic=False, step=STEP):
        t, v = self.line.waveform(bits, idle, periodic, step)
        if self.inner is not None:
            size = len(v) if periodic else 2 * len(v)
            frequency = np.maximum(np.fft.rfftfreq(size, step), 1.0)
            gain = self.inner(frequency) / self.inner(frequency[:1]).real
            start = 0.0 if periodic else v[0]
            v = start + np.fft.irfft(np.fft.rfft(v - start, size) * gain, size)[:len(v)]
        return t, self.bend(self.v_low + (v - self.low) / (self.high - self.low) * (self.v_high - self.v_low))
