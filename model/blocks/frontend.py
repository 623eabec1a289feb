"""Tables of the front end (termination, attenuator, VREF ladder, threshold DACs) at one corner, and the threshold
DACs' settling."""

import numpy as np

from model.blocks import slicer

TERMINATION_TARGET_OHM = 50.0

DECK = """\
* SUPPLIES
vd vdd 0 {vdd}
vq vddq 0 {vddq}

* CODE DRIVE
* One code for every block: bits 0 to 5 for the termination and the ladder, 0 to 6 for the error DAC.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc6 c6 code6 0 sky130_fd_pr__res_high_po w=0.69 l=2

* TERMINATION
* Its own vddq source, so the leg current is read alone.
vqt vddq_term 0 {vddq}
vpad_term pad_term 0 {0.75*vddq}
xterm pad_term vddq_term 0 0 code0 code1 code2 code3 code4 code5 termination

* ATTENUATOR
* Pad at 0.75 vddq from 25 ohm, through the pad cell, cal low.
vsrc src 0 {0.75*vddq}
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
xatt inner att_out vdd 0 0 attenuator
cw_att_load att_out 0 30f ; wire, est. (preamp input)

* LADDER AND THRESHOLDS
xladder vddq 0 code0 code1 code2 code3 code4 code5 vref vref_ladder
cw_vref_load vref 0 30f ; wire, est. (preamp input)
* The references follow the summing node's common mode, which stands here at 0.45 V.
vsum sum 0 0.45
xh1 vdd 0 code0 code1 code2 code3 code4 code5 0 h1p h1n sum sum thr_dac step=2.4m
xerr vdd 0 code0 code1 code2 code3 code4 code5 code6 errp errn sum sum thr_dac step=4m

.control
op
let ratio = v(att_out)/v(pad)
echo "attenuation = $&ratio"
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let code = 0
while code < 128
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let level = b0 * vq
  alter vc0 dc = $&level
  let level = b1 * vq
  alter vc1 dc = $&level
  let level = b2 * vq
  alter vc2 dc = $&level
  let level = b3 * vq
  alter vc3 dc = $&level
  let level = b4 * vq
  alter vc4 dc = $&level
  let level = b5 * vq
  alter vc5 dc = $&level
  let level = b6 * vq
  alter vc6 dc = $&level
  op
  let ohm = (v(vddq_term) - v(pad_term))/(-i(vqt))
  let ref = v(vref)
  let h1 = v(h1p) - v(h1n)
  let err = v(errp) - v(errn)
  set point = $curplot
  setplot $table
  let ohm = {$point}.ohm
  let ref = {$point}.ref
  let h1 = {$point}.h1
  let err = {$point}.err
  if code < 64
    echo "ohm_$&code = $&ohm"
    echo "vref_$&code = $&ref"
    echo "h1_$&code = $&h1"
  end
  echo "err_$&code = $&err"
  destroy $point
  let code = code + 1
end
.endc
"""


def characterise(sim):
    """Front-end tables at the simulator's corner, from one deck of 128 operating points.

    Returns {
      "termination_ohm": 64 DC resistances (ohm), code 0..63, pad at 0.75 vddq, from the termination's own vddq current,
      "termination_code": the code nearest 50 ohm in that table,
      "vref_v": 64 voltages at the vref pin (V), code 0..63,
      "attenuation": DC ratio of the attenuator output to the pad (V/V), through pad_esd's series resistor, cal low,
                     so that vref_v / attenuation is the pad-referred VREF,
      "thr_step_v": {"h1": V per code of the step=2.4m instance, "err": V per code of the step=4m instance},
                    least-squares slopes of refp - refn over 64 and 128 codes,
      "thr_offset_v": {"h1": refp - refn at code 0 (V), "err": the same for the error instance} }"""
    values, _ = sim.run("frontend_tables", DECK)
    ohm = [values[f"ohm_{code}"] for code in range(64)]
    vref = [values[f"vref_{code}"] for code in range(64)]
    h1 = np.array([values[f"h1_{code}"] for code in range(64)])
    err = np.array([values[f"err_{code}"] for code in range(128)])
    return {
        "termination_ohm": ohm,
        "termination_code": int(np.argmin(np.abs(np.array(ohm) - TERMINATION_TARGET_OHM))),
        "vref_v": vref,
        "attenuation": values["attenuation"],
        "thr_step_v": {"h1": _slope(h1), "err": _slope(err)},
        "thr_offset_v": {"h1": float(h1[0]), "err": float(err[0])},
    }


def _slope(table):
    return float(np.polyfit(np.arange(len(table)), table, 1)[0])


# THRESHOLD SETTLING
# Each DAC is run twice, one copy stepping up and one down from the operating point, so both steps start settled
# and each copy's target is the other's starting level. The error DAC carries its slicer clocked at 800 MHz, as
# in the lane. The h1 DAC runs in a deck of its own with its four data slicers' clocks held low, so that only
# their gates load it: clocked, they cost about 20 CPU s a nanosecond, and a clocked slicer moved the error DAC's
# time constant by about 1 % (ss_125C_1v71).
SETTLING_CODES = {"err": (28, 52), "h1": (16, 20)}     # a pattern change at dLev 40 and h1 20, and one h1 step
SETTLING_AT_S = 5e-9
SETTLING_WINDOW_S = 25e-9                            # six times the slowest time constant, 4.2 ns
SETTLED_FRACTION = 1 - np.exp(-1)

# The logic's output buffers, with the devices of the kit's sky130_fd_sc_hd__buf_1.
CODE_BUFFER = """\
.subckt code_buffer a y vdd vss
xpa n a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
xna n a vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
xpy y n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
xny y n vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
cw_y y vss 10f ; wire, est. (logic to the DAC)
.ends code_buffer
"""



def settling_copies(name):
    """(tag, start code, target code) of the DAC's two copies."""
    low, high = SETTLING_CODES[name]
    return [(f"{name}_up", low, high), (f"{name}_down", high, low)]


def settling_deck(name, window=SETTLING_WINDOW_S):
    """The two copies of the error DAC (name "err") or of the h1 DAC ("h1"), each with its slicers."""
    bits, step = (7, "4m") if name == "err" else (6, "2.4m")
    at, end = f"{SETTLING_AT_S:.6g}", f"{SETTLING_AT_S + 100e-12:.6g}"
    lines = [
        "* SUPPLIES", "vd vdd 0 {vdd}", "",
        "* CODE STEPS",
        f"vrise rise 0 pwl(0 0 {at} 0 {end} {{vdd}})",
        f"vfall fall 0 pwl(0 {{vdd}} {at} {{vdd}} {end} 0)", "",
        "* SUMMING NODE COMMON MODE",
        "* The DACs sense it and the slicer inputs sit on it, at 0.45 V behind the preamp's load resistors.",
        "vsum sum 0 0.45",
        "xrsum_p sum sum_p 0 sky130_fd_pr__res_high_po w=5.73 l=6.3",
        "xrsum_n sum sum_n 0 sky130_fd_pr__res_high_po w=5.73 l=6.3", "",
    ]
    if name == "err":
        # the slicer benches' clock driver, from a source with 40 ps edges
        lines += ["* CLOCK", "vgnd vss 0 0", "vck clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)",
                  slicer.CLOCK_DRIVER.format(k=0), "cw_ck0 ck0 0 10f ; wire, est."]
    lines += ["* DACS", CODE_BUFFER]
    for tag, start, target in settling_copies(name):
        codes = []
        for bit in range(bits):
            before, after = (start >> bit) & 1, (target >> bit) & 1
            source = ("rise" if after else "fall") if before != after else ("vdd" if before else "0")
            lines.append(f"xb_{tag}{bit} {source} {tag}_c{bit} vdd 0 code_buffer")
            codes.append(f"{tag}_c{bit}")
        codes += ["0"] * (7 - bits)
        lines.append(f"xdac_{tag} vdd 0 {' '.join(codes)} {tag}_p {tag}_n sum_p sum_n thr_dac step={step}")
        if name == "err":
            lines += [f"xs_{tag} sum_p sum_n {tag}_p {tag}_n ck0 {tag}_o {tag}_ob vdd 0 0 0 0 0 0 vdd slicer",
                      f"cw_{tag}_o {tag}_o 0 8f ; wire, est. (dfe_select)"]
        else:
            for index, (plus, minus) in enumerate(((f"{tag}_p", f"{tag}_n"), (f"{tag}_n", f"{tag}_p")) * 2):
                lines.append(f"xs_{tag}{index} sum_p sum_n {plus} {minus} 0 {tag}_o{index} {tag}_ob{index} "
                             "vdd 0 0 0 0 0 0 vdd slicer")
    stop = SETTLING_AT_S + window
    # rshunt keeps Newton off a start that overflows res_xhigh_po's model in plain ngspice at tt_025C_1v80. With
    # no clock in it, the h1 deck keeps to 0.2 ns, which moved its time constants by less than 0.01 ns.
    step = "0.1n" if name == "err" else "0.2n"
    lines += [".options klu rshunt=1e12", f".tran {step} {stop:.6g}", ".control", "run", "$WRDATA", ".endc"]
    return "\n".join(lines)


def settling(sim, window=SETTLING_WINDOW_S):
    """Time constants of both threshold DACs at the simulator's corner, as {"err": {"up": s, "down": s}, "h1": ...}:
    the time after the code bits' step at which refp - refn has covered 1 - 1/e of its way from its starting level
    to the other copy's starting level. A step that does not get there within the window fails."""
    decks = []
    for name in SETTLING_CODES:
        tags = [copy[0] for copy in settling_copies(name)]
        decks.append({"name": f"thr_settling_{name}", "body": settling_deck(name, window),
                      "vectors": [f"v({tag}_{side})" for tag in tags for side in "pn"]})
    found = {}
    for (_, waves), name in zip(sim.run_many(decks), SETTLING_CODES):
        steps = {copy: waves[f"v({name}_{copy}_p)"] - waves[f"v({name}_{copy}_n)"] for copy in ("up", "down")}
        found[name] = settling_from(waves["time"], steps, name)
    return found


def settling_from(time, steps, name="", at=SETTLING_AT_S):
    """{"up": s, "down": s} from the two copies' waveforms of refp - refn on the time axis."""
    time = np.asarray(time, dtype=float)
    up, down = (np.asarray(steps[copy], dtype=float) for copy in ("up", "down"))
    if len(time) < 2 or len(up) != len(time) or len(down) != len(time) \
            or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError(f"the {name} DAC's settling run gave no usable waveform")
    found = {}
    for copy, wave, target in (("up", up, down[0]), ("down", down, up[0])):
        if (target > wave[0]) != (copy == "up"):
            raise ValueError(f"the {name} DAC's copy stepping {copy} starts beyond its target")
        level = wave[0] + SETTLED_FRACTION * (target - wave[0])
        crossed = (wave >= level) if copy == "up" else (wave <= level)
        hits = np.flatnonzero((time > at) & crossed)
        if not len(hits):
            raise ValueError(f"the {name} DAC stepping {copy} did not cover 1 - 1/e of its step by "
                             f"{(time[-1] - at) * 1e9:.0f} ns after the code")
        index = hits[0]
        before = index - 1
        fraction = (level - wave[before]) / (wave[index] - wave[before])
        found[copy] = float(time[before] + fraction * (time[index] - time[before]) - at)
    return found
