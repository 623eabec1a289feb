"""Board channel of the read lane: RLGC from the geometry, S-parameters, a SPICE ladder and a Touchstone file."""

import argparse
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

# PARAMETERS
# SI units. The roughness factor is the one fitted value (fit_roughness): it sets 6.0 dB of
# insertion loss at 800 MHz between 50 ohm ports, end capacitances included.

OUNCE = 34.8e-6  # copper thickness of 1 oz/ft2

PARAMETERS = {
    "pad_capacitance": 250e-15,      # pad and ESD at each end
    "port_impedance": 50.0,
    "line_impedance": 50.0,          # every trace is solved for this at the reference frequency
    "conductivity": 5.8e7,           # annealed copper
    "roughness": 1.0015,             # fitted, smooth copper gives 5.99 dB
    "reference_frequency": 1e9,      # where Dk and Df are quoted
    "board_length": 600e-3,
    "board_width": 75e-6,
    "board_copper": 0.5 * OUNCE,
    "board_dk": 4.3,
    "board_df": 0.025,
    "package_length": 10e-3,
    "package_width": 25e-6,
    "package_copper": 15e-6,
    "package_dk": 3.5,               # package build-up film, assumed
    "package_df": 0.010,
    "stub_length": 6e-3,
    "via_drill": 0.25e-3,
    "via_antipad": 0.75e-3,
    "via_plating": 25e-6,
    "loss_frequency": 800e6,
    "loss_target_db": 6.0,
}

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
C0 = 1 / math.sqrt(MU0 * EPS0)

# Djordjevic-Sarkar pole span, rad/s
DS_OMEGA_LOW = 1e4
DS_OMEGA_HIGH = 1e12


@dataclass(frozen=True)
class Channel:
    pad_capacitance: float
    port_impedance: float
    line_impedance: float
    conductivity: float
    roughness: float
    reference_frequency: float
    board_length: float
    board_width: float
    board_copper: float
    board_dk: float
    board_df: float
    package_length: float
    package_width: float
    package_copper: float
    package_dk: float
    package_df: float
    stub_length: float
    via_drill: float
    via_antipad: float
    via_plating: float
    loss_frequency: float
    loss_target_db: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"channel parameter {field.name} = {value!r} is not a positive number")
        if self.roughness < 1:
            raise ValueError(f"roughness {self.roughness} is below 1")
        if not 0.5 * OUNCE <= self.board_copper <= OUNCE:
            raise ValueError(f"board copper {self.board_copper * 1e6:.1f} um is outside half to one ounce")
        if self.via_antipad <= self.via_drill:
            raise ValueError("via antipad must be wider than the drill")
        for name in ("board_df", "package_df"):
            if getattr(self, name) >= 1:
                raise ValueError(f"{name} = {getattr(self, name)} is not a loss tangent")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        missing = names - set(values)
        unknown = set(values) - names
        if missing or unknown:
            raise ValueError(f"channel parameters missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**values)

    def replace(self, **changes):
        return Channel.from_dict({**self.__dict__, **changes})

    def lines(self):
        board = stripline(self.board_width, self.board_copper, self.board_dk, self.board_df, self)
        package = stripline(self.package_width, self.package_copper, self.package_dk, self.package_df, self)
        via = coaxial_via(self)
        return board, package, via


# LINE MODELS
# A line is its per-metre external inductance, its skin branch sqrt(Rdc^2 + s K^2) and its
# dielectric, carried as eps(s) * EPS0 * MU0 / L so that L C = MU0 EPS0 eps exactly.

@dataclass(frozen=True)
class Line:
    inductance: float     # H/m, external
    resistance_dc: float  # ohm/m
    skin: float           # K in ohm/(m sqrt(rad/s))
    eps_infinity: float
    eps_step: float       # Djordjevic-Sarkar delta eps

    def permittivity(self, omega):
        span = math.log(DS_OMEGA_HIGH / DS_OMEGA_LOW)
        return self.eps_infinity + self.eps_step / span * np.log((DS_OMEGA_HIGH + 1j * omega) / (DS_OMEGA_LOW + 1j * omega))

    def series(self, omega):
        s = 1j * omega
        return s * self.inductance + np.sqrt(self.resistance_dc ** 2 + s * self.skin ** 2)

    def shunt(self, omega):
        return 1j * omega * MU0 * EPS0 / self.inductance * self.permittivity(omega)

    def capacitance_infinity(self):
        return MU0 * EPS0 * self.eps_infinity / self.inductance


def djordjevic_sarkar(dk, df, frequency):
    """eps_infinity and delta eps that give eps' = dk and tan delta = df at frequency."""
    omega = 2 * math.pi * frequency
    span = math.log(DS_OMEGA_HIGH / DS_OMEGA_LOW)
    shape = np.log((DS_OMEGA_HIGH + 1j * omega) / (DS_OMEGA_LOW + 1j * omega)) / span
    step = -dk * df / shape.imag
    return dk - step * shape.real, step


def surface_resistance(omega, conductivity):
    return np.sqrt(omega * MU0 / (2 * conductivity))


def stripline_air_impedance(width, thickness, spacing):
    """Wheeler's centred stripline with a strip of finite thickness, in air (about 0.5 % accurate)."""
    x = thickness / spacing
    m = 2 / (1 + 2 / 3 * x / (1 - x))
    gap = spacing - thickness
    widening = gap * x / (math.pi * (1 - x)) * (
        1 - 0.5 * math.log((x / (2 - x)) ** 2 + (0.0796 * x / (width / spacing + 1.1 * x)) ** m))
    ratio = gap / (width + widening)
    term = 8 / math.pi * ratio
    return 30 * math.log(1 + 4 / math.pi * ratio * (term + math.sqrt(term ** 2 + 6.27)))


def stripline(width, thickness, dk, df, channel):
    eps_infinity, eps_step = djordjevic_sarkar(dk, df, channel.reference_frequency)
    spacing = brentq(lambda b: stripline_air_impedance(width, thickness, b) / math.sqrt(dk) - channel.line_impedance,
                     thickness * 1.05, 100 * width)

    def inductance(recession):
        return stripline_air_impedance(width - 2 * recession, thickness - 2 * recession, spacing + 2 * recession) / C0

    # Wheeler's incremental inductance: R = Rs / mu0 * dL/dn, every wall receding by n
    step = 1e-3 * thickness
    slope = (inductance(step) - inductance(-step)) / (2 * step)
    omega = 2 * math.pi * channel.reference_frequency
    resistance_ac = channel.roughness * surface_resistance(omega, channel.conductivity) / MU0 * slope
    return Line(inductance=inductance(0.0),
                resistance_dc=1 / (channel.conductivity * width * thickness),
                skin=resistance_ac / math.sqrt(omega / 2),
                eps_infinity=eps_infinity, eps_step=eps_step)


def coaxial_via(channel):
    eps_infinity, eps_step = djordjevic_sarkar(channel.board_dk, channel.board_df, channel.reference_frequency)
    inner = channel.via_drill / 2
    outer = channel.via_antipad / 2
    omega = 2 * math.pi * channel.reference_frequency
    resistance_ac = channel.roughness * surface_resistance(omega, channel.conductivity) / (2 * math.pi) * (1 / inner + 1 / outer)
    return Line(inductance=MU0 / (2 * math.pi) * math.log(outer / inner),
                resistance_dc=1 / (channel.conductivity * math.pi * channel.via_drill * channel.via_plating),
                skin=resistance_ac / math.sqrt(omega / 2),
                eps_infinity=eps_infinity, eps_step=eps_step)


# ABCD CASCADE

def sinhc(x):
    small = np.abs(x) < 1e-8
    return np.where(small, 1.0, np.sinh(x) / np.where(small, 1.0, x))


def tanhc(x):
    small = np.abs(x) < 1e-8
    return np.where(small, 1.0, np.tanh(x) / np.where(small, 1.0, x))


def abcd_line(series, shunt, length):
    theta = np.sqrt(series * shunt + 0j) * length
    a = np.cosh(theta)
    b = series * length * sinhc(theta)
    c = shunt * length * sinhc(theta)
    return _matrix(a, b, c, a)


def abcd_series(impedance):
    one = np.ones_like(impedance)
    return _matrix(one, impedance, 0 * one, one)


def abcd_shunt(admittance):
    one = np.ones_like(admittance)
    return _matrix(one, 0 * one, admittance, one)


def open_stub_admittance(series, shunt, length):
    theta = np.sqrt(series * shunt + 0j) * length
    return shunt * length * tanhc(theta)


def _matrix(a, b, c, d):
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def abcd(channel, frequency, end_caps=True):
    """Near (DRAM) to far (receiver): pad, board stripline, via with its stub, package trace, pad."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float) + 0j
    board, package, via = channel.lines()
    chain = [abcd_line(board.series(omega), board.shunt(omega), channel.board_length),
             abcd_shunt(open_stub_admittance(via.series(omega), via.shunt(omega), channel.stub_length)),
             abcd_line(package.series(omega), package.shunt(omega), channel.package_length)]
    if end_caps:
        pad = abcd_shunt(1j * omega * channel.pad_capacitance)
        chain = [pad, *chain, pad]
    return cascade(*chain)


def loaded_line(channel, frequency, load, ladder=False):
    """Input impedance at the near end of the bare line (no end capacitances) with load(frequency) at the far end,
    and the transimpedance from a current into the near end to the far-end voltage; from the distributed model,
    or with ladder from the SPICE network that the transistor benches run."""
    frequency = np.asarray(frequency, dtype=float)
    matrix = ladder_abcd(channel, frequency, end_caps=False) if ladder else abcd(channel, frequency, end_caps=False)
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    z_load = load(frequency)
    z_in = (a * z_load + b) / (c * z_load + d)
    return z_in, z_in * z_load / (a * z_load + b)


def s_parameters(matrix, impedance):
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    denominator = a + b / impedance + c * impedance + d
    s11 = (a + b / impedance - c * impedance - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / impedance - c * impedance + d) / denominator
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def insertion_loss_db(channel, frequency=None):
    frequency = channel.loss_frequency if frequency is None else frequency
    s = s_parameters(abcd(channel, np.atleast_1d(frequency)), channel.port_impedance)
    return -20 * np.log10(np.abs(s[..., 1, 0]))


def fit_roughness(channel):
    """Roughness factor, at least 1, that meets the loss target."""
    def error(roughness):
        return insertion_loss_db(channel.replace(roughness=roughness))[0] - channel.loss_target_db
    low, high = 1.0, 3.0
    if error(low) * error(high) > 0:
        raise ValueError(f"{channel.loss_target_db} dB is out of reach with a roughness factor from {low} to {high}")
    return brentq(error, low, high, xtol=1e-6)


def resistance_dc(channel):
    board, package, _ = channel.lines()
    return board.resistance_dc * channel.board_length + package.resistance_dc * channel.package_length


def group_delay(channel, frequency=None):
    frequency = channel.loss_frequency if frequency is None else frequency
    pair = np.array([frequency * 0.999, frequency * 1.001])
    phase = np.unwrap(np.angle(s_parameters(abcd(channel, pair), channel.port_impedance)[..., 1, 0]))
    return -(phase[1] - phase[0]) / (2 * np.pi * (pair[1] - pair[0]))


# PULSE RESPONSE

def pulse_spectrum(frequency, unit_interval, edge, start):
    """Trapezoid of 1 V, 50 % width one UI, linear edges, first edge beginning at start."""
    centre = start + edge / 2 + unit_interval / 2
    return unit_interval * np.sinc(frequency * unit_interval) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(channel, unit_interval=625e-12, edge=50e-12, start=100e-12, step=1e-12, duration=200e-9):
    """Far-end voltage for a 1 V incident pulse between port impedances, by inverse FFT of S21."""
    count = int(round(duration / step))
    frequency = np.fft.rfftfreq(count, step)
    s21 = s_parameters(abcd(channel, frequency), channel.port_impedance)[..., 1, 0]
    voltage = np.fft.irfft(s21 * pulse_spectrum(frequency, unit_interval, edge, start) / step, count)
    return np.arange(count) * step, voltage


# SPICE LADDER
# Each trace is cut into sections. The lossless part (external L and the high-frequency
# permittivity) rides in T elements and carries the whole delay. Between the sections sit the
# fitted skin branch (R || L Foster chain) and dielectric branch (series R-C legs).

SECTIONS = {"board": 16, "package": 2, "stub": 2}
FIT_BAND = (1e6, 30e9)
FIT_POINTS = 400


def fit_skin(line, poles_per_decade=2):
    """R0 + sum r s/(s + p): each term a resistor r across an inductor r/p."""
    omega = 2 * np.pi * np.geomspace(*FIT_BAND, FIT_POINTS)
    target = np.sqrt(line.resistance_dc ** 2 + 1j * omega * line.skin ** 2)
    poles = _poles(FIT_BAND, poles_per_decade)
    basis = np.column_stack([np.ones_like(omega)] + [1j * omega / (1j * omega + p) for p in poles])
    weight = 1 / np.abs(target)
    residues = _nnls_complex(basis * weight[:, None], target * weight)
    return residues[0], list(zip(residues[1:], poles))


def fit_dielectric(line, poles_per_decade=2):
    """eps - eps_inf as sum c/(1 + s/p): each leg a capacitor c*k in series with 1/(p c k)."""
    omega = 2 * np.pi * np.geomspace(*FIT_BAND, FIT_POINTS)
    target = line.permittivity(omega) - line.eps_infinity
    poles = _poles((FIT_BAND[0] / 10, FIT_BAND[1] * 10), poles_per_decade)
    basis = np.column_stack([1 / (1 + 1j * omega / p) for p in poles])
    weight = np.ones_like(omega) / abs(target[np.argmin(np.abs(omega - 2 * np.pi * 1e9))].imag)
    residues = _nnls_complex(basis * weight[:, None], target * weight)
    return list(zip(residues, poles))


def _poles(band, per_decade):
    decades = math.log10(band[1] / band[0])
    return 2 * np.pi * np.geomspace(*band, int(round(decades * per_decade)) + 1)


def _nnls_complex(basis, target):
    matrix = np.vstack([basis.real, basis.imag])
    residues, _ = nnls(matrix, np.concatenate([target.real, target.imag]))
    return residues


@dataclass
class Ladder:
    """One trace as SPICE sections, and the same network's ABCD for checking."""
    name: str
    line: Line
    length: float
    sections: int

    def __post_init__(self):
        self.skin_dc, self.skin_terms = fit_skin(self.line)
        self.dielectric_terms = fit_dielectric(self.line)
        self.capacitance = self.line.capacitance_infinity()
        self.impedance = math.sqrt(self.line.inductance / self.capacitance)
        self.delay = math.sqrt(self.line.inductance * self.capacitance) * self.length

    def loss_series(self, omega):
        s = 1j * omega
        per_metre = self.skin_dc + sum(r * s / (s + p) for r, p in self.skin_terms)
        return per_metre * self.length / self.sections

    def loss_shunt(self, omega):
        s = 1j * omega
        k = MU0 * EPS0 / self.line.inductance
        per_metre = sum(s * c * k / (1 + s / p) for c, p in self.dielectric_terms)
        return per_metre * self.length / self.sections

    def abcd(self, omega):
        """T(d/2), then per section the loss and T(d), the last T being d/2 again."""
        s = 1j * omega
        piece = self.length / self.sections
        half = abcd_line(s * self.line.inductance, s * self.capacitance, piece / 2)
        whole = abcd_line(s * self.line.inductance, s * self.capacitance, piece)
        loss = cascade(abcd_series(self.loss_series(omega)), abcd_shunt(self.loss_shunt(omega)))
        chain = [half]
        for index in range(self.sections):
            chain += [loss, whole if index < self.sections - 1 else half]
        return cascade(*chain)

    def netlist(self, start, end):
        piece = self.length / self.sections
        delays = [piece / 2] + [piece] * (self.sections - 1) + [piece / 2]
        lines = []
        node = start
        for index, length in enumerate(delays):
            after = end if index == self.sections else f"{self.name}_t{index}"
            delay = math.sqrt(self.line.inductance * self.capacitance) * length
            lines.append(f"t{self.name}{index} {node} 0 {after} 0 z0={self.impedance:.6g} td={delay:.6g} rel=10")
            if index == self.sections:
                break
            node = after
            lines += self._section(index, node, f"{self.name}_s{index}")
            node = f"{self.name}_s{index}"
        return lines

    def _section(self, index, start, end):
        piece = self.length / self.sections
        k = MU0 * EPS0 / self.line.inductance
        lines = []
        node = start
        chain = [(f"r{self.name}{index}dc", None, self.skin_dc * piece)] + \
                [(f"{self.name}{index}k{term}", p, r * piece) for term, (r, p) in enumerate(self.skin_terms) if r * piece > 1e-6]
        for position, (label, pole, resistance) in enumerate(chain):
            after = end if position == len(chain) - 1 else f"{self.name}_z{index}_{position}"
            if pole is None:
                lines.append(f"{label} {node} {after} {resistance:.6g}")
            else:
                lines.append(f"r{label} {node} {after} {resistance:.6g}")
                lines.append(f"l{label} {node} {after} {resistance / pole:.6g}")
            node = after
        for term, (c, p) in enumerate(self.dielectric_terms):
            capacitance = c * k * piece
            if capacitance < 1e-19:
                continue
            lines.append(f"r{self.name}{index}d{term} {end} {self.name}_d{index}_{term} {1 / (p * capacitance):.6g}")
            lines.append(f"c{self.name}{index}d{term} {self.name}_d{index}_{term} 0 {capacitance:.6g}")
        return lines


def ladders(channel):
    board, package, via = channel.lines()
    return (Ladder("board", board, channel.board_length, SECTIONS["board"]),
            Ladder("stub", via, channel.stub_length, SECTIONS["stub"]),
            Ladder("package", package, channel.package_length, SECTIONS["package"]))


def ladder_abcd(channel, frequency, end_caps=True):
    """The SPICE network's own ABCD, for comparing the ladder with the distributed model."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    board, stub, package = ladders(channel)
    stub_matrix = stub.abcd(omega)
    stub_admittance = stub_matrix[..., 1, 0] / stub_matrix[..., 0, 0]  # open far end: C/A
    chain = [board.abcd(omega), abcd_shunt(stub_admittance), package.abcd(omega)]
    if end_caps:
        pad = abcd_shunt(1j * omega * channel.pad_capacitance)
        chain = [pad, *chain, pad]
    return cascade(*chain)


def spice_text(channel):
    board, stub, package = ladders(channel)
    loss = insertion_loss_db(channel)[0]
    lines = [f"* board channel, {loss:.2f} dB at {channel.loss_frequency / 1e6:.0f} MHz with both pads,"
             f" roughness {channel.roughness}, written by model/channel.py",
             "* the 250 fF pads are not in this subcircuit: the DRAM driver and pad_esd bring their own",
             ".subckt channel near far"]
    lines += board.netlist("near", "via")
    lines += stub.netlist("via", "stub_end")
    lines += package.netlist("via", "far")
    lines += [".ends channel", ""]
    return "\n".join(lines)


# TOUCHSTONE

def network(channel, frequency):
    import skrf
    s = s_parameters(abcd(channel, frequency), channel.port_impedance)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=channel.port_impedance,
                        name="channel")


def touchstone_frequencies():
    return np.arange(1, 2001) * 10e6


def write_touchstone(channel, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network(channel, touchstone_frequencies()).write_touchstone(path.with_suffix("").name, dir=path.parent)
    return path.with_suffix(".s2p")


# PLOT

def plot(channel, path, unit_interval=625e-12):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 5e9, 500)
    s21 = s_parameters(abcd(channel, frequency), channel.port_impedance)[..., 1, 0]
    time, voltage = pulse_response(channel, unit_interval=unit_interval)
    peak = np.argmax(voltage)
    window = (time > time[peak] - 3 * unit_interval) & (time < time[peak] + 20 * unit_interval)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    left.plot(frequency / 1e9, 20 * np.log10(np.abs(s21)))
    left.axvline(channel.loss_frequency / 1e9, color="grey", lw=0.5)
    left.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="insertion loss")
    left.grid(alpha=0.3)
    right.plot((time[window] - time[peak]) / unit_interval, voltage[window])
    right.set(xlabel="time from peak (UI)", ylabel="far end (V)", title="pulse, 1 V for 625 ps")
    right.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel")
    parser.add_argument("--spice", type=Path)
    parser.add_argument("--touchstone", type=Path)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--fit", action="store_true", help="refit the roughness factor to the loss target and use it")
    options = parser.parse_args(arguments)
    channel = Channel.from_dict(PARAMETERS)

    if options.fit:
        roughness = fit_roughness(channel)
        print(f"roughness = {roughness:.5f}")
        channel = channel.replace(roughness=roughness)
    print(f"insertion_loss_db = {insertion_loss_db(channel)[0]:.4f}")
    print(f"resistance_dc_ohm = {resistance_dc(channel):.4f}")
    print(f"group_delay_s = {group_delay(channel):.4g}")

    if options.spice:
        options.spice.parent.mkdir(parents=True, exist_ok=True)
        options.spice.write_text(spice_text(channel))
    if options.touchstone:
        write_touchstone(channel, options.touchstone)
    if options.plot:
        plot(channel, options.plot)


if __name__ == "__main__":
    main()
