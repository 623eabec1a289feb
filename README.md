# mosaic-tail

mosaic-tail is the DQ read slice of a GDDR-style DRAM interface on SKY130 at 1.8 V ±5 %, −40 to 125 °C.
A slice receives one single-ended NRZ bit at 1.6 Gb/s with the byte's forwarded strobe, over our own board
channel, and hands eight bits at 200 MHz to the logic. It equalises the channel with a pole-zero decision
feedback equaliser: a speculative (loop-unrolled) first tap and one IIR tail tap in place of a long FIR
feedback filter, whose amplitude and pole are adapted by a sign-sign Steiglitz-McBride LMS update.

```
 DRAM 40 ohm pull-down -- channel -- pad_esd --+-- termination 50 ohm to VDDQ
                                                +-- attenuator --+
 vref_ladder ---------------------------------------------------+-- preamp -- summing node (sum_p, sum_n)
                                          taildac -- tailpole (Gm) --^             |
                                              ^ d_full                             |
                                              |       even: slicer +h1, slicer -h1 --> dfe_select --> demux 1:4
                                              +------ odd:  slicer +h1, slicer -h1 --> dfe_select --> demux 1:4
                                                      even: error slicer (dLev + h1) --> retime --> demux 1:4
 DQS_t, DQS_c -- pad_esd, termination, attenuator -- strobe_rx (coarse taps, fine trims) -- clk0, clk180 -- clkdiv
```

Every block of the data path is a hand-written SPICE subcircuit on the kit's devices, one block a file under
cells/, and cells/lane.spice wires the slice. The bit-by-bit model (model/lane_model.py) takes every block
parameter from block simulations at the same corner, chooses the strobe and VREF codes from its eye scan and
adapts h1, dLev and the tail codes, and the transistor lane then carries PRBS7 with those codes.

## Results

All figures below are schematic (the hand-written cells with estimated wire loads) and come from the
lane and model benches of one whole `signoff run` in a clean clone (ff_n40C_1v89 lane figures from the
run before it, which had the same codes there), unless the row says otherwise.

| Row | Limit | tt_025C_1v80 | ss_n40C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 | 0 of 150 bits | 36 of 150 bits | 0 of 150 bits | met at tt and ff; open at the slow corners (14 of 150 at ss_125C_1v71) |
| Eye height at the slicer input, selected branch | at least 100 mV (slow) | 281 mV | 350 mV | 300 mV | met (229 mV at ss_125C_1v71) |
| Eye width there | at least 0.40 UI (slow) | 0.91 UI | 0.88 UI | 0.92 UI | met (0.87 UI at ss_125C_1v71) |
| Receiver energy, termination excluded | at most 16 pJ/bit (tt) | 6.7 pJ/bit | 5.4 pJ/bit | 8.2 pJ/bit | met |
| Model against transistors, eye height | at most 20 % | 17.6 % | 19.1 % | 16.0 % | met, close to the limit (14.5 % at ss_125C_1v71) |
| Tail adaptation from mid-codes, model | at most 65,536 UI | 44,392 UI | 68,648 UI | 42,056 UI | open at ss_n40C_1v71 (44,136 UI at ss_125C_1v71) |
| Timing margin at an estimated 1e-12, model (stretch) | at least 0.25 UI | 0.69 UI | 0.67 UI | 0.70 UI | met (0.64 UI at ss_125C_1v71) |
| Pad return loss, 10 to 800 MHz | at most -18 dB | -25.5 dB | -24.7 dB | -25.5 dB | design bench termination_rl; the row's own bench is not built |
| Slicer offset after trim | at most 12 mV | | | | not built (mismatch bench) |
| Termination after ZQ calibration | 45 to 55 ohm | | | | not built (ZQ calibration) |

In the first whole run ss_125C_1v71 gave no lane or model figure, because the slicer's characterisation did
not bracket its sampling instant there. The sweep now spans the whole coarse interval.

The timing margin assumes 1 mV rms Gaussian input noise and 8 ps rms Gaussian strobe jitter, and the rate
is an estimate from the model. The PRBS7 runs compare 150 bits, which proves no low error rate.

The transistor eye at tt (doc/figures/eye_tt.png) is drawn from that run's waveforms. The training trace
and bathtub (doc/figures/training_tt.png, bathtub_tt.png) are from the model at tt built from a
characterisation run outside signoff with every pole code simulated (`scripts/plot_model.py`), so their
codes differ slightly from the bench's (amplitude 15 against 19, settling after 50,600 UI). The channel
(doc/figures/channel.png) is from `python -m model.channel`: 6.00 dB at 800 MHz with a roughness factor
of 1.0015.

Each figure names its run. "Schematic" means the hand-written cells with estimated wire loads; nothing is
extracted from a layout yet. A run of a few hundred bits proves no low error rate, and a rate from the model
is an estimate with the noise and jitter that it states. No compliance with any standard is claimed.

Everything that is not met or not built yet is listed in signoff/pending, which CI prints.

## Tools

The project needs ngspice 45 with the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges each configuration in signoff/ against the specification's limits (signoff/lane.limits.toml is a
locked copy). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails
is on the pending list.

## Use

Run the lane at the typical corner and draw its eye (doc/figures/eye_tt.png):

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && make lane-tt

Pass the tests (build, pytest, `signoff run` on each configuration, and the pending list), as CI does:

    make check

`make review` runs the design-review benches into doc/review/, and `make` alone writes the channel model
into build/.
