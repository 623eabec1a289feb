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

RESULTS_TABLE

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
