"""Slicer figures for the bit-by-bit model, from transistor runs of cells/slicer.spice."""

PERIOD = 1.25e-9
SOURCE_EDGE = 0.2e-9 + PERIOD  # second rising edge of the clock source
STEP_RAMP = 10e-12

CLOCK_DRIVER = """\
xa{k} ck{k}a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb{k} ck{k}a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc{k} ck{k} ck{k}a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd{k} ck{k} ck{k}a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
"""

SLICER = """\
xri{k} si{k} ip{k} vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj{k} sj{k} in{k} vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp{k} rp{k} 0 dc {refp:.6f}
vrn{k} rn{k} 0 dc {refn:.6f}
x{k} ip{k} in{k} rp{k} rn{k} ck{k} op{k} on{k} vdd vss tlo tlo tlo tlo tlo thi slicer
cp{k} op{k} vss 5f
cn{k} on{k} vss 5f
"""

COMMON = """\
vsup vdd 0 {vdd}
vgnd vss 0 0
vt0 tlo 0 0
vt1 thi 0 {vdd}
vck clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
"""


def characterise(sim):
    """Returns {"sampling_delay_s", "clk_to_q_s", "threshold_gain"} at the simulator's corner.

    sampling_delay_s: clk rising (cell pin, 50 %) to the data step position at which the decision flips,
        for a -10 mV to +10 mV step; a 40 ps sweep, then a 5 ps sweep around the flip.
    clk_to_q_s: clk rising to outp 50 %, worse of the rising and falling decision, at +/-5 mV.
    threshold_gain: change of the effective threshold over refp - refn from -0.3 V to +0.3 V, divided by 0.6 V.
    """
    coarse = [-20e-12 + 40e-12 * k for k in range(8)]
    _, offset = _sampling_flip(sim, "slicer_sampling_coarse", coarse)
    # The fine sweep spans the whole coarse interval, both ends included, so the flip is always bracketed.
    fine = [offset - 20e-12 + 5e-12 * k for k in range(9)]
    sampling, _ = _sampling_flip(sim, "slicer_sampling_fine", fine)
    return {
        "sampling_delay_s": sampling,
        "clk_to_q_s": _clk_to_q(sim),
        "threshold_gain": _threshold_gain(sim),
    }


def _sampling_flip(sim, name, offsets):
    """Step position relative to each slicer's own clock pin where outp flips from 1 to 0, and the source
    offset there."""
    body = [COMMON]
    for k, offset in enumerate(offsets):
        start = SOURCE_EDGE + offset
        body.append(CLOCK_DRIVER.format(k=k))
        body.append(f"vi{k} si{k} 0 pwl(0 0.44 {start:.5e} 0.44 {start + STEP_RAMP:.5e} 0.46)")
        body.append(f"vj{k} sj{k} 0 dc 0.45")
        body.append(SLICER.format(k=k, refp=0.45, refn=0.45))
    body.append(".tran 1p 2.7n")
    # The decision is read just before the next clock edge, as outp against outn: near the flip a slow corner
    # may still be resolving at 2.4 ns.
    control = [".control", "run", "let half = v(vdd)[0]/2"]
    for k in range(len(offsets)):
        control += [f"meas tran c{k} when v(ck{k})=half rise=2",
                    f"meas tran d{k} find v(op{k}) at=2.65n",
                    f"meas tran e{k} find v(on{k}) at=2.65n",
                    f'echo "c{k} = $&c{k}"', f'echo "d{k} = $&d{k}"', f'echo "e{k} = $&e{k}"']
    control.append(".endc")
    values, _ = sim.run(name, "\n".join(body + control))
    positions = [SOURCE_EDGE + offset + STEP_RAMP / 2 - values[f"c{k}"] for k, offset in enumerate(offsets)]
    decisions = [values[f"d{k}"] > values[f"e{k}"] for k in range(len(offsets))]
    for k in range(len(offsets) - 1):
        if decisions[k] and not decisions[k + 1]:
            return (positions[k] + positions[k + 1]) / 2, (offsets[k] + offsets[k + 1]) / 2
    raise RuntimeError(f"{name}: the decision does not flip inside the sweep ({decisions})")


def _clk_to_q(sim):
    body = [COMMON, CLOCK_DRIVER.format(k=0),
            "vi0 si0 0 pwl(0 0.445 1.1n 0.445 1.15n 0.455 2.35n 0.455 2.4n 0.445)",
            "vj0 sj0 0 dc 0.45",
            SLICER.format(k=0, refp=0.45, refn=0.45),
            ".tran 1p 3.4n"]
    control = [".control", "run", "let half = v(vdd)[0]/2",
               "meas tran tclk2 when v(ck0)=half rise=2",
               "meas tran tclk3 when v(ck0)=half rise=3",
               "meas tran tup when v(op0)=half rise=1 from=1.4n",
               "meas tran tdown when v(op0)=half fall=1 from=2.65n",
               "let rise = tup - tclk2", "let fall = tdown - tclk3",
               'echo "rise = $&rise"', 'echo "fall = $&fall"', ".endc"]
    values, _ = sim.run("slicer_clk_to_q", "\n".join(body + control))
    return max(values["rise"], values["fall"])


def _threshold_gain(sim):
    references = [-0.3, 0.3]
    body = [COMMON]
    for k, reference in enumerate(references):
        body.append(CLOCK_DRIVER.format(k=k))
        body.append(f"vi{k} si{k} 0 dc {0.45 + reference / 2:.6f}")
        body.append(f"vj{k} sj{k} 0 dc {0.45 - reference / 2:.6f}")
        body.append(SLICER.format(k=k, refp=0.45 + reference / 2, refn=0.45 - reference / 2))
    body.append(".tran 2p 2.4n")

    # successive approximation, nine halvings of a 160 mV span
    control = [".control"]
    for k, reference in enumerate(references):
        control += [f"let v{k} = {reference}", f"let h{k} = 0.16"]
    control += ["let n = 0", "while n < 9", "  run"]
    for k in range(len(references)):
        control += [f"  let d{k} = v(op{k})[length(v(op{k}))-1]", f"  let h{k} = h{k}/2",
                    f"  if d{k} > v(vdd)[0]/2", f"    let v{k} = v{k} - h{k}", "  else",
                    f"    let v{k} = v{k} + h{k}", "  end",
                    f"  alter vi{k} dc = 0.45 + v{k}/2", f"  alter vj{k} dc = 0.45 - v{k}/2"]
    control += ["  destroy all", "  let n = n + 1", "end"]
    control += [f'echo "t{k} = $&v{k}"' for k in range(len(references))]
    control.append(".endc")
    values, _ = sim.run("slicer_threshold_gain", "\n".join(body + control))
    return (values["t1"] - values["t0"]) / (references[1] - references[0])
