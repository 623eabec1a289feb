"""Timing of the data path cells for the bit-by-bit model, from transistor runs of cells/dfe_select.spice."""

UI = 625e-12
START = 2e-9
SLICER = 300e-12
LAG = 40e-12            # the clock drivers are slower than the data drivers by about this much
BITS = 12

DRIVERS = """\
.subckt digital_drive a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends digital_drive
.subckt digital_clock a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends digital_clock
vsup vdd 0 {vdd}
vgnd vss 0 0
vc0 c0s vss pulse(0 {vdd} 2n 40p 40p 585p 1250p)
vc1 c1s vss pulse(0 {vdd} 2.625n 40p 40p 585p 1250p)
xc0a c0s c0i vdd vss digital_drive
xc0b c0i clk0 vdd vss digital_clock
xc1a c1s c1i vdd vss digital_drive
xc1b c1i clk180 vdd vss digital_clock
cw_clk0 clk0 vss 30f
cw_clk180 clk180 vss 25f
"""


def _bits():
    return [(k // 2) % 2 for k in range(BITS)]


def _source(name, phase):
    bits = _bits()
    level = bits[phase]
    points = [f"0 {{vdd*{level}}}"]
    for k in range(phase + 2, BITS, 2):
        if bits[k] != level:
            time = START + k * UI + SLICER + LAG
            points.append(f"{time:.4e} {{vdd*{level}}} {time + 40e-12:.4e} {{vdd*{bits[k]}}}")
            level = bits[k]
    return f"v{name} {name}s vss pwl(" + " ".join(points) + ")\n" \
           f"x{name}a {name}s {name}i vdd vss digital_drive\nx{name}b {name}i {name} vdd vss digital_drive\n"


def characterise(sim):
    """Returns {"d_full_delay_s", "d_full_skew_s", "select_delay_s"} at the simulator's corner.

    d_full_delay_s: sampling edge (clk0 or clk180 rising at the pin, 50 %) to d_full 50 %, mean of the
        rising and falling transitions of the full-rate stream, with both branches of each phase equal and
        the slicer outputs arriving 300 ps after their edge. The tail DAC switches at this instant.
    d_full_skew_s: largest time between the 50 % crossings of d_full and d_full_b.
    select_delay_s: slicer output to the selected decision inside dfe_select (ep to even_sel_n).
    """
    body = [DRIVERS]
    for name, phase in [("ep", 0), ("em", 0), ("op", 1), ("om", 1), ("er", 0)]:
        body.append(_source(name, phase))
    body.append("xdut vdd vss clk0 clk180 ep em op om er vss vss vss vss d_even d_odd d_full d_full_b err_r dfe_select")
    body.append("cw_p d_full vss 30f\ncw_n d_full_b vss 30f")
    body.append(".tran 5p 10n 0 10p")
    measures = []
    half = sim.vdd / 2

    # bits go 0 0 1 1 0 0 1 1 ..., so the stream changes in the window of every even bit from bit 2 on
    for index, bit in enumerate([2, 4, 6]):
        ideal = START + bit * UI
        measures.append(f".meas tran e{index} when v(clk0)={half:.4f} rise={bit // 2 + 1}")
        measures.append(f".meas tran f{index} when v(d_full)={half:.4f} td={ideal + 600e-12:.4e} cross=1")
        measures.append(f".meas tran g{index} when v(d_full_b)={half:.4f} td={ideal + 600e-12:.4e} cross=1")
        measures.append(f".meas tran s{index} when v(xdut.even_sel_n)={half:.4f} td={ideal + 200e-12:.4e} cross=1")
        measures.append(f".meas tran a{index} when v(ep)={half:.4f} td={ideal + 100e-12:.4e} cross=1")
    body += measures
    values, _ = sim.run("digital_timing", "\n".join(body))
    delays = [values[f"f{k}"] - values[f"e{k}"] for k in range(3)]
    skews = [abs(values[f"f{k}"] - values[f"g{k}"]) for k in range(3)]
    selects = [values[f"s{k}"] - values[f"a{k}"] for k in range(3)]
    return {
        "d_full_delay_s": sum(delays) / len(delays),
        "d_full_skew_s": max(skews),
        "select_delay_s": max(selects),
    }
