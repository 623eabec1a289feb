import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.ngspice import Simulator

BITS = 6
ZQ_BOARD_OHM = 200.0
TARGET_OHM = 50.0
LOW_LEVEL = 0.49        # pad low level, share of VDDQ, with the DRAM's 40 ohm and 8 ohm of line
LEVELS = 41             # pad levels judged from the low level up to the open level
BAND_HZ = (10e6, 800e6)
OFFSET_STEPS = 14       # halvings of the +/-20 mV search range in the offset deck
LOGIC_MARGIN = 0.1      # a comparator output must lie this close to a rail, as a share of VDD


class BenchError(RuntimeError):
    pass


# ZQ SEARCH DECK
# Runs 0 to 5 set one bit each from the MSB and clear it when cmp is 1. Runs 6 and 7 compare at the code found
# and at the code above it, which the logic's bracket check needs. A new code reaches the pins 2 ns into a run
# from the previous one, and only the clock edge at 30 ns decides. The edge at 20 ns, 18 ns after the code moved,
# is read as well, to show how much of the settling time is spare.
ZQ_DECK = """\
vd vdd 0 {vdd}
vqz vddq_zq 0 {vddq}
vqp vddq_pad 0 {vddq}

* CODE DRIVE
vc0 c0 0 pwl(0 0 1n 0)
vc1 c1 0 pwl(0 0 1n 0)
vc2 c2 0 pwl(0 0 1n 0)
vc3 c3 0 pwl(0 0 1n 0)
vc4 c4 0 pwl(0 0 1n 0)
vc5 c5 0 pwl(0 0 1n 0)
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2

* COMPARATOR CLOCK
* 100 MHz, 200 ps edges, about 1.5 kohm of source resistance
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 4.8n 10n)
xrclk clk_src clk 0 sky130_fd_pr__res_high_po w=0.69 l=2

* ZQ PIN
xzq zq vddq_zq vdd 0 0 clk code0 code1 code2 code3 code4 code5 cmp zq_cal
xpad_zq zq zq_inner vddq_pad 0 pad_esd
xload_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flop input
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* BOARD
* The 200 ohm 1 % resistor is a board part: an ideal 200 ohm at every corner, with its trace and pad.
rzq_board zq 0 200
czq_board zq 0 0.5p

.control
op
let supply = v(vddq_zq)
let logic = v(vdd)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let vl = {$first}.logic
let code = 0
let previous = 0
let trial = 0
let bit = 32
let run = 0
while run < 8
  if run < 6
    let trial = code + bit
  end
  if run = 6
    let trial = code
  end
  if run = 7
    let trial = code + 1
  end
  if trial > 63
    break
  end

  * NEW CODE
  let k = 0
  while k < 6
    let weight = 2^k
    let old = vl*(floor(previous/weight) - 2*floor(previous/(2*weight)))
    let new = vl*(floor(trial/weight) - 2*floor(trial/(2*weight)))
    if k = 0
      alter @vc0[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    if k = 1
      alter @vc1[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    if k = 2
      alter @vc2[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    if k = 3
      alter @vc3[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    if k = 4
      alter @vc4[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    if k = 5
      alter @vc5[pwl] = [ 0 $&old 2n $&old 2.1n $&new ]
    end
    let k = k + 1
  end

  * COMPARISON
  tran 10p 40n 0 50p
  meas tran cmp_level find v(cmp) at=39n
  meas tran cmp_early find v(cmp) at=29n
  meas tran zq_level find v(zq) at=38n
  set point = $curplot
  setplot $table
  let c = {$point}.cmp_level
  let e = {$point}.cmp_early
  let z = {$point}.zq_level
  echo "zq_code_run$&run = $&trial"
  echo "zq_cmp_v_run$&run = $&c"
  echo "zq_early_cmp_v_run$&run = $&e"
  echo "zq_pin_v_run$&run = $&z"
  if run < 6
    if c < vl/2
      let code = trial
    end
    let bit = bit/2
  end
  let previous = trial
  let run = run + 1
end
echo "zq_code = $&code"
echo "zq_vddq_v = $&vq"
echo "zq_vdd_v = $&vl"
.endc
"""


# PAD DECKS
# The termination at the code found, with the pad cell, the attenuator and the real preamp behind it. The port
# stands for the DRAM's 40 ohm pull-down and 8 ohm of line, so a port at 0 V puts the pad at its low level. The
# impedance is read at the pad, so the port does not enter the return loss. The DC sweep leaves the summing node
# out, because its gates draw no current and with the extracted node every point needed gmin stepping at -40 C.
PAD_CIRCUIT = """\
vd vdd 0 {{vdd}}
vq vddq 0 {{vddq}}
vqp vddq_pad 0 {{vddq}}

* CODE DRIVE
vc0 c0 0 {{{levels[0]}*vdd}}
vc1 c1 0 {{{levels[1]}*vdd}}
vc2 c2 0 {{{levels[2]}*vdd}}
vc3 c3 0 {{{levels[3]}*vdd}}
vc4 c4 0 {{{levels[4]}*vdd}}
vc5 c5 0 {{{levels[5]}*vdd}}
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2
ven en_src 0 0
xren en_src en_b 0 sky130_fd_pr__res_high_po w=0.69 l=2

* FRONT END
vport port 0 dc {{vddq}} ac 1
rport port pad 48
xpad pad inner vddq_pad 0 pad_esd
xterm pad vddq 0 en_b code0 code1 code2 code3 code4 code5 termination
xatt inner out vdd 0 0 attenuator

"""

PAD_SUMMING_NODE = """\
* SUMMING NODE
* VREF at code 35 from its own vddq source, the strobe bias output into a diode like its block's own, the DAC idle
* with the decision held low and the longest pole code
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
vqref vddq_ref 0 {{vddq}}
xladder vddq_ref 0 vddq_ref vddq_ref 0 0 0 vddq_ref vref vref_ladder
xsum out vref outp outn 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd ib_pre ib_dac ib_pole sumnode
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

"""

PAD_START = """\
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {{$first}}.supply
echo "pad_vddq_v = $&vq"

"""

PAD_DC_DECK = PAD_CIRCUIT + PAD_START + """\
* DC SWEEP
* From below the low level to above the open level
let top = vq + 0.1
dc vport -0.15 $&top 0.02
wrdata pad_dc.txt v(pad) i(vport) i(vq)

.endc
"""

PAD_AC_DECK = PAD_CIRCUIT + PAD_SUMMING_NODE + PAD_START + """\
* AC AT THREE LEVELS
* Port at 0 (pad low), at vddq/2 (pad near 0.75 vddq) and at vddq (pad high)
setplot $table
alter vport dc = 0
ac dec 40 10meg 1g
wrdata pad_ac_low.txt v(pad) i(vport)
setplot $table
let level = vq/2
alter vport dc = $&level
ac dec 40 10meg 1g
wrdata pad_ac_mid.txt v(pad) i(vport)
setplot $table
alter vport dc = $&vq
ac dec 40 10meg 1g
wrdata pad_ac_high.txt v(pad) i(vport)
.endc
"""


# COMPARATOR OFFSET DECK
# The ZQ pin is held at VDDQ/2 + delta, and a binary search finds the delta at which cmp turns to 1. That trip
# point is the offset of the comparator and the reference divider together. Each run starts from its own
# operating point and decides on the third edge.
OFFSET_DECK = """\
vd vdd 0 {vdd}
vqz vddq_zq 0 {vddq}

* ZQ PIN
vzq zq 0 dc {0.5*vddq}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 4.8n 10n)
xrclk clk_src clk 0 sky130_fd_pr__res_high_po w=0.69 l=2
xzq zq vddq_zq vdd 0 0 clk 0 0 0 0 0 0 cmp zq_cal
xload_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flop input
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
op
let supply = v(vddq_zq)
let logic = v(vdd)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let vl = {$first}.logic
let low = -0.02
let high = 0.02
let step = 0
while step < 14
  let delta = (low + high)/2
  let level = vq/2 + delta
  alter vzq dc = $&level
  tran 10p 40n 0 50p
  meas tran cmp_level find v(cmp) at=39n
  set point = $curplot
  setplot $table
  let c = {$point}.cmp_level
  echo "offset_delta_v_step$&step = $&delta"
  echo "offset_cmp_v_step$&step = $&c"
  if c > vl/2
    let high = delta
  else
    let low = delta
  end
  let step = step + 1
end
let trip = (low + high)/2
echo "offset_trip_v = $&trip"
echo "offset_vdd_v = $&vl"
.endc
"""


# ZQ SEARCH CHECK
def logic_level(volts, vdd):
    if volts >= (1 - LOGIC_MARGIN) * vdd:
        return 1
    if volts <= LOGIC_MARGIN * vdd:
        return 0
    raise BenchError(f"comparator output {volts:.3f} V is no logic level at vdd = {vdd:.3f} V")


def replica_ohm(pin_volts, vddq):
    """The replica's resistance from the ZQ pin voltage across the board's 200 ohm."""
    if not 0 < pin_volts < vddq:
        raise BenchError(f"ZQ pin at {pin_volts:.3f} V lies outside 0 to VDDQ ({vddq:.3f} V)")
    return ZQ_BOARD_OHM * (vddq - pin_volts) / pin_volts


def check_search(values):
    """Replays the logic's search on the comparisons that the deck made. Returns the code found, and the
    replica's resistance at it and at the code above (None at code 63). A search that the deck ran otherwise
    than the logic would, or a bracket that fails, raises."""
    try:
        vdd = values["zq_vdd_v"]
        vddq = values["zq_vddq_v"]
        reported = int(round(values["zq_code"]))
    except KeyError as missing:
        raise BenchError(f"the ZQ deck printed no {missing.args[0]}") from None
    runs = {}
    for run in range(BITS + 2):
        names = (f"zq_code_run{run}", f"zq_cmp_v_run{run}", f"zq_pin_v_run{run}")
        if all(name in values for name in names):
            runs[run] = (int(round(values[names[0]])), logic_level(values[names[1]], vdd), values[names[2]])

    code = 0
    for run in range(BITS):
        trial = code | (1 << (BITS - 1 - run))
        if run not in runs:
            raise BenchError(f"search step {run} (code {trial}) was not run")
        if runs[run][0] != trial:
            raise BenchError(f"search step {run} compared code {runs[run][0]}, the logic would compare {trial}")
        if runs[run][1] == 0:
            code = trial
    if reported != code:
        raise BenchError(f"the deck reports code {reported}, the comparisons give {code}")

    if BITS not in runs or runs[BITS][0] != code:
        raise BenchError(f"no bracket comparison at the code found ({code})")
    if runs[BITS][1] != 0:
        raise BenchError(f"bracket failed: cmp is 1 at the code found ({code})")
    if code == (1 << BITS) - 1:
        raise BenchError("bracket failed: code 63 is out of range, the replica cannot reach the ZQ resistor")
    above = BITS + 1
    if above not in runs or runs[above][0] != code + 1:
        raise BenchError(f"no bracket comparison at code {code + 1}")
    if runs[above][1] != 1:
        raise BenchError(f"bracket failed: cmp is 0 at code {code + 1}")
    return code, replica_ohm(runs[BITS][2], vddq), replica_ohm(runs[above][2], vddq)


def trip_point(steps):
    """The input at which the comparator turns from 0 to 1, from (input, decision) pairs of a search: midway
    between the highest input that gave 0 and the lowest that gave 1, which must lie above it."""
    zeros = [level for level, decision in steps if decision == 0]
    ones = [level for level, decision in steps if decision == 1]
    if not zeros or not ones:
        raise BenchError("the offset search never saw both decisions, so the trip point lies outside its range")
    if max(zeros) >= min(ones):
        raise BenchError(f"the comparator gave 1 at {min(ones):.6f} V and 0 at {max(zeros):.6f} V above it")
    return (max(zeros) + min(ones)) / 2


# PAD RESISTANCE
def pad_resistance(volts, amps, vddq):
    """The pad's DC resistance over the signalling levels from a sweep of pad voltage against the current that
    the pad drives out. The pad rests at its open level (a little below VDDQ, because the attenuator draws
    current), and at each level from LOW_LEVEL * vddq up to it the resistance is the chord to that open level.
    At the open level itself it is the slope. Returns the open level, the levels and their resistances."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.size < 4 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise BenchError("the pad sweep is empty, short or not a number")
    order = np.argsort(volts)
    volts, amps = volts[order], amps[order]
    if np.any(np.diff(amps) >= 0):
        raise BenchError("the pad current does not fall steadily with pad voltage")
    if volts[0] > LOW_LEVEL * vddq or amps[0] <= 0 or amps[-1] >= 0:
        raise BenchError("the pad sweep does not span the low level and the open level")

    crossing = np.flatnonzero(amps <= 0)[0]
    v0, v1, i0, i1 = volts[crossing - 1], volts[crossing], amps[crossing - 1], amps[crossing]
    open_level = v0 + i0 * (v1 - v0) / (i0 - i1)
    if open_level <= LOW_LEVEL * vddq:
        raise BenchError(f"the pad's open level {open_level:.3f} V lies below its low level")
    levels = np.linspace(LOW_LEVEL * vddq, open_level, LEVELS)
    current = np.interp(levels[:-1], volts, amps)
    ohm = np.append((open_level - levels[:-1]) / current, (v1 - v0) / (i0 - i1))
    return open_level, levels, ohm


def termination_ohm(volts, supply_amps, vddq, level):
    """The termination's own chord resistance to VDDQ at one pad level, from its supply current."""
    order = np.argsort(volts)
    return (vddq - level) / float(np.interp(level, np.asarray(volts)[order], np.asarray(supply_amps)[order]))


def worst_resistance(ohm):
    """The resistance furthest from 50 ohm."""
    ohm = np.asarray(ohm, dtype=float)
    return float(ohm[np.argmax(np.abs(ohm - TARGET_OHM))])


# RETURN LOSS
def return_loss_db(frequency, impedance):
    """Worst return loss against 50 ohm over the band, band edges interpolated on a log-frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or frequency.size < 2 or not np.all(np.isfinite(impedance)):
        raise BenchError("the AC result is empty or not a number")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the AC frequencies do not rise")
    low, high = BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise BenchError(f"the AC run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band")
    with np.errstate(divide="ignore"):
        loss = 20 * np.log10(np.abs((impedance - TARGET_OHM) / (impedance + TARGET_OHM)))
    inside = (frequency >= low) & (frequency <= high)
    edges = np.interp(np.log10(BAND_HZ), np.log10(frequency), loss)
    return float(max(loss[inside].max(initial=-np.inf), edges.max()))


def read_table(path, columns):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise BenchError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {columns}")
    return table


def pad_impedance(path):
    """Frequency and impedance at the pad from a wrdata file of v(pad) and i(vport), complex."""
    table = read_table(path, 5)
    return table[:, 0], (table[:, 1] + 1j * table[:, 2]) / -(table[:, 3] + 1j * table[:, 4])


# BENCH
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sim = Simulator(folder)

    values, _ = sim.run("zq_search", ZQ_DECK)
    code, replica, replica_above = check_search(values)
    early = 0
    for run in range(BITS + 2):
        decision = logic_level(values[f"zq_cmp_v_run{run}"], values["zq_vdd_v"])
        early += logic_level(values[f"zq_early_cmp_v_run{run}"], values["zq_vdd_v"]) != decision
        print(f"zq_code_run{run} = {values[f'zq_code_run{run}']:.0f}")
        print(f"zq_cmp_run{run} = {decision}")
    print(f"zq_early_differs = {early}")
    print(f"zq_code = {code}")
    print(f"replica_ohm = {replica:.3f}")
    print(f"replica_above_ohm = {replica_above:.3f}")

    levels = [(code >> bit) & 1 for bit in range(BITS)]
    (values, _), _ = sim.run_many([{"name": "pad_ac", "body": PAD_AC_DECK.format(levels=levels)},
                                   {"name": "pad_dc", "body": PAD_DC_DECK.format(levels=levels)}])
    vddq = values["pad_vddq_v"]
    sweep = read_table(folder / "pad_dc" / "pad_dc.txt", 4)
    open_level, pad_levels, ohm = pad_resistance(sweep[:, 1], sweep[:, 2], vddq)
    worst = worst_resistance(ohm)
    termination_half = termination_ohm(sweep[:, 1], -sweep[:, 3], vddq, 0.5 * vddq)
    print(f"resistance_ohm = {worst:.3f}")
    print(f"resistance_low_ohm = {ohm[0]:.3f}")
    print(f"resistance_high_ohm = {ohm[-1]:.3f}")
    print(f"resistance_worst_level = {pad_levels[np.argmax(np.abs(ohm - TARGET_OHM))] / vddq:.4f}")
    print(f"open_level_mv_below_vddq = {1e3 * (vddq - open_level):.2f}")
    print(f"termination_half_ohm = {termination_half:.3f}")

    losses = {}
    for level in ("low", "mid", "high"):
        losses[level] = return_loss_db(*pad_impedance(folder / "pad_ac" / f"pad_ac_{level}.txt"))
        print(f"return_loss_{level}_db = {losses[level]:.2f}")
    print(f"return_loss_db = {max(losses.values()):.2f}")


def offset():
    """Trip point of the comparator with its reference, in mV at the ZQ pin."""
    values, _ = Simulator(Path(os.environ["SIGNOFF_DIR"])).run("offset", OFFSET_DECK)
    vdd = values["offset_vdd_v"]
    steps = [(values[f"offset_delta_v_step{step}"], logic_level(values[f"offset_cmp_v_step{step}"], vdd))
             for step in range(OFFSET_STEPS)]
    print(f"offset_mv = {1e3 * trip_point(steps):.3f}")


if __name__ == "__main__":
    try:
        offset() if sys.argv[1:] == ["offset"] else main()
    except BenchError as error:
        sys.exit(f"termination: {error}")
