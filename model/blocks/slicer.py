"""Slicer figures for the bit-by-bit model, from transistor runs of cells/slicer.spice."""

from concurrent.futures import ThreadPoolExecutor

PERIOD = 1.25e-9
EDGE = 0.2e-9 + PERIOD        # second rising edge of the clock source, the one every deck judges
STEP_RAMP = 10e-12
SEARCH = (-100e-12, 300e-12)  # step positions around the clk pin edge that bracket the sampling instant
HALVINGS = 9
# Time step ceilings of the two searches. 5 ps and 25 ps gave the same figures as 2 ps and 10 ps to the last bit
# of each search at tt_025C_1v80 and ss_n40C_1v71, for about half the CPU.
SEARCH_STEP = "5p"
THRESHOLD_STEP = "25p"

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
cp{k} op{k} vss 8f
cn{k} on{k} vss 8f
"""

COMMON = """\
vsup vdd 0 {vdd}
vgnd vss 0 0
vt0 tlo 0 0
vt1 thi 0 {vdd}
vck clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
"""


def characterise(sim, workers=1):
    """Returns {"sampling_delay_s", "clk_to_q_s", "threshold_gain"} at the simulator's corner.

    sampling_delay_s: clk rising (cell pin, 50 %) to the position of a -10 mV to +10 mV step (middle of its
        10 ps ramp) at which the decision flips, found by nine halvings of a 400 ps span.
    clk_to_q_s: clk rising to outp 50 %, worse of the rising and falling decision, at +/-5 mV.
    threshold_gain: change of the effective threshold over refp - refn from -0.3 V to +0.3 V, divided by 0.6 V,
        with the references at the input common mode of 0.45 V.

    The three decks share nothing, so workers > 1 runs them side by side.
    """
    jobs = {"sampling_delay_s": _sampling_delay, "clk_to_q_s": _clk_to_q, "threshold_gain": _threshold_gain}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        running = {name: pool.submit(job, sim) for name, job in jobs.items()}
        return {name: future.result() for name, future in running.items()}


def _sampling_delay(sim):
    body = [".param tstep=1.5n", COMMON, CLOCK_DRIVER.format(k=0),
            "vi0 si0 0 pwl(0 0.44 {tstep} 0.44 {tstep+10p} 0.46)",
            "vj0 sj0 0 dc 0.45",
            SLICER.format(k=0, refp=0.45, refn=0.45)]
    # The search variables live in the const plot, so they outlast every run. The decision is read just
    # before the next edge as outp against outn, since a slow corner may still be resolving near the flip.
    control = [".control", "let lower = 0", "let upper = 0", "let middle = 0", "let edge = 0", "let n = 0",
               f"tran {SEARCH_STEP} 2.68n", "let half = v(vdd)[0]/2", "meas tran clk when v(ck0)=half rise=2",
               "let edge = clk", f"let lower = clk + {SEARCH[0]:.4e}", f"let upper = clk + {SEARCH[1]:.4e}",
               f"while n < {HALVINGS}", "  let middle = (lower + upper)/2", "  alterparam tstep = $&middle",
               "  reset", "  destroy all", f"  tran {SEARCH_STEP} 2.68n",
               "  let decided = v(op0)[length(v(op0))-1] - v(on0)[length(v(on0))-1]",
               "  if decided > 0", "    let lower = middle", "  else", "    let upper = middle", "  end",
               "  let n = n + 1", "end",
               f"let delay = (lower + upper)/2 + {STEP_RAMP / 2:.4e} - edge",
               f"let reach = (upper - edge - {SEARCH[0]:.4e})/({SEARCH[1] - SEARCH[0]:.4e})",
               'echo "delay = $&delay"', 'echo "reach = $&reach"', ".endc"]
    values, _ = sim.run("slicer_sampling", "\n".join(body + control))
    return sampling_from(values)


def sampling_from(values):
    """The sampling delay from the search's printed values; a search that ended at either end of its span
    did not bracket the flip."""
    reach = values["reach"]
    if reach < 0.01 or reach > 0.99:
        raise RuntimeError(f"slicer_sampling: the decision does not flip inside the search span (reach {reach:.3f})")
    return values["delay"]


def _clk_to_q(sim):
    body = [COMMON, CLOCK_DRIVER.format(k=0),
            "vi0 si0 0 pwl(0 0.455 1.0n 0.455 1.05n 0.445 2.25n 0.445 2.3n 0.455 3.5n 0.455 3.55n 0.445)",
            "vj0 sj0 0 dc 0.45",
            SLICER.format(k=0, refp=0.45, refn=0.45),
            ".tran 2p 4.6n"]
    control = [".control", "run", "let half = v(vdd)[0]/2"]
    for edge, (direction, start) in enumerate([("fall", "1.45n"), ("rise", "2.7n"), ("fall", "3.95n")], start=2):
        control += [f"meas tran c{edge} when v(ck0)=half rise={edge}",
                    f"meas tran q{edge} when v(op0)=half {direction}=1 from={start}",
                    f"let d{edge} = q{edge} - c{edge}", f'echo "d{edge} = $&d{edge}"']
    control.append(".endc")
    values, _ = sim.run("slicer_clk_to_q", "\n".join(body + control))
    return clk_to_q_from(values)


def clk_to_q_from(values):
    """The worst of the measured clock to outp delays, each of which must be positive and under a period."""
    delays = [values[f"d{edge}"] for edge in (2, 3, 4)]
    if not all(0 < delay < PERIOD for delay in delays):
        raise RuntimeError(f"slicer_clk_to_q: delays {delays} are not inside one clock period")
    return max(delays)


def _threshold_gain(sim):
    references = [-0.3, 0.3]
    body = [COMMON]
    for k, reference in enumerate(references):
        body.append(CLOCK_DRIVER.format(k=k))
        body.append(f"vi{k} si{k} 0 dc {0.45 + reference / 2:.6f}")
        body.append(f"vj{k} sj{k} 0 dc {0.45 - reference / 2:.6f}")
        body.append(SLICER.format(k=k, refp=0.45 + reference / 2, refn=0.45 - reference / 2))
    body.append(f".tran {THRESHOLD_STEP} 2.4n")

    # successive approximation, nine halvings of a 160 mV span
    control = [".control"]
    for k, reference in enumerate(references):
        control += [f"let v{k} = {reference}", f"let h{k} = 0.16"]
    control += ["let n = 0", f"while n < {HALVINGS}", "  run"]
    for k in range(len(references)):
        control += [f"  let d{k} = v(op{k})[length(v(op{k}))-1] - v(on{k})[length(v(on{k}))-1]",
                    f"  let h{k} = h{k}/2",
                    f"  if d{k} > 0", f"    let v{k} = v{k} - h{k}", "  else",
                    f"    let v{k} = v{k} + h{k}", "  end",
                    f"  alter vi{k} dc = 0.45 + v{k}/2", f"  alter vj{k} dc = 0.45 - v{k}/2"]
    control += ["  destroy all", "  let n = n + 1", "end"]
    control += [f'echo "t{k} = $&v{k}"' for k in range(len(references))]
    control.append(".endc")
    values, _ = sim.run("slicer_threshold_gain", "\n".join(body + control))
    return (values["t1"] - values["t0"]) / (references[1] - references[0])
