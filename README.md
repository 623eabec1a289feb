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
                                              |       even: slicer +h1, slicer -h1 --> dfe_select --> demux 1:4 --+
                                              +------ odd:  slicer +h1, slicer -h1 --> dfe_select --> demux 1:4 --+
                                                      even: error slicer (dLev + h1) --> retime --> demux 1:4 ---+
 DQS_t, DQS_c -- pad_esd, termination, attenuator -- strobe_rx (coarse taps, fine trims) -- clk0, clk180 -- clkdiv |
                                                                                                                  |
 byte logic dq_byte (200 MHz clk_rd, 100 MHz pclk): gearboxes to 16-bit words and word_clk, adaptation  <---------+
 engine (dLev, h1, tail amplitude and pole), ZQ and offset calibration, PRBS checker, APB registers
```

Every block of the data path is a hand-written SPICE subcircuit on the kit's devices, one block a file under
cells/, and cells/lane.spice wires the slice. The summing node (preamp, tail DAC and pole network) is also drawn:
layout/sumnode.py places the kit's own PCells, drawn by Magic's sky130 device generator, and the kit's standard
cells, and wires them (doc/figures/sumnode_layout.png). signoff/sumnode.toml signs it off as a drawn block, and
every bench that lists it in signoff/lane.toml simulates the netlist extracted from that layout. The bit-by-bit model (model/lane_model.py) takes every block
parameter from block simulations at the same corner, chooses the strobe and VREF codes from its eye scan and
adapts h1, dLev and the tail codes, and the transistor lane then carries PRBS7 with those codes. The byte
logic (rtl/, SystemVerilog) runs calibration and adaptation for eight slices; its bench closes the loops around
the model in Verilator (its reset test in Icarus, which keeps unknown values), and bench flow takes it through
the kit's stock OpenROAD flow on sky130hd and times the routed block at the slow and fast corners. doc/datasheet.md gathers the figures of one whole run.

## Results

The figures below come from one whole `.ci/run` on a clean clone of commit 81e53f2 (`signoff run` on each
configuration; 39.5 minutes of wall time and 206.5 CPU minutes on eight cores, exit 0). The summing node is drawn,
and every bench that lists it simulates the netlist extracted from its layout (capacitance only); the other
blocks of the lane are schematic with estimated wire loads. signoff's table calls the lane rows "met on the
schematic" for that reason. The logic rows come from the routed block with extracted parasitics, and the tail
adaptation and timing margin from the bit-by-bit model. doc/datasheet.md holds every row at every corner from
the same run.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | met |
| Eye height at the slicer input, selected branch | at least 100 mV (slow) | 287.4 mV | 264.0 mV | 386.9 mV | 276.6 mV | met |
| Eye width there | at least 0.40 UI (slow) | 0.96 UI | 0.96 UI | 0.85 UI | 0.93 UI | met |
| Receiver energy, termination excluded | at most 16 pJ/bit (tt) | 10.19 pJ/bit | 8.82 pJ/bit | 8.45 pJ/bit | 12.16 pJ/bit | met |
| Model against transistors, eye height | at most 20 % | 8.5 % | 3.5 % | 5.5 % | 15.3 % | met; the review's 10 % is missed at ff |
| Tail adaptation from mid-codes, model | at most 65,536 UI | 42,704 UI | 38,962 UI | 44,756 UI | 51,772 UI | met |
| Timing margin at an estimated 1e-12, model (stretch) | at least 0.25 UI | 0.82 UI | 0.80 UI | 0.79 UI | 0.81 UI | met |
| Termination after ZQ calibration | 45 to 55 ohm | 47.7 ohm | 48.4 ohm | 46.8 ohm | 48.1 ohm | met |
| Pad return loss, 10 to 800 MHz, termination on | at most -18 dB | -25.1 dB | -25.0 dB | -23.7 dB | -24.7 dB | met |
| Slicer offset after trim, worst of five, 20 mismatch samples | at most 12 mV | 3.5 mV | | | | met (untrimmed 10.0 to 37.0 mV) |
| Logic bench failures (RTL, once) | 0 | 0 of 23 cases and the reset test | | | | met |
| Summing node gain at 800 MHz, five slicers as load | at least 1.36 V/V | 2.05 | 1.85 | 2.46 | 2.14 | met (SIGNOFF PASS) |
| Realised h2 at the longest pole, full amplitude (our row, DR-5) | at least 40 mV | 107.5 mV | 45.9 mV | 64.4 mV | 142.6 mV | met |
| Eye height at the slicers' instants with the adapted h1 and the threshold DACs' settling (our row, S-1) | at least 100 mV (slow) | 268.6 mV | 250.0 mV | 348.1 mV | 257.3 mV | met |
| Route violations of the routed logic | 0 | 0 | | | | met |
| Setup slack of the routed logic, ss_100C_1v60 and ff_n40C_1v95 | at least 0 | -0.145 ns at ss, +0.263 ns at ff | | | | missed (pending) |
| Hold slack of the routed logic, ss_100C_1v60 and ff_n40C_1v95 | at least 0 | -0.371 ns at ss, +0.106 ns at ff | | | | missed (pending) |

The lanes took their codes from the logic, which ran its whole sequence under cocotb on Verilator around each
corner's own model: termination codes 26, 37, 34 and 17, h1 13, 14, 9 and 14, amplitude 5, 8, 1 and 6, pole
12, 0, 3 and 14, and trim code 32 on every slicer of the mismatch-free schematic, with VREF and the strobe codes
from the model's eye scan. The transistor eye centre lies 0.012, 0.008, 0.132 and 0.016 UI from the model's
sampling instant (DR-8 asks 0.05 UI, missed at ss_n40C_1v71), and the model's pad eye 0.35, 0.19, 0.32 and
0.25 % from the transistors' (DR-9 asks 3 %). Each bench characterised its own corner, in 400 to 566 CPU s,
and the transistor lane took 6.3 to 7.4 CPU s a bit.

The routed logic (bench flow: ORFS on sky130hd, 15,740 cells, 171,391 um2, no route violations, 28 CPU minutes
on two threads) misses its setup slack by 0.145 ns at ss_100C_1v60 on the pole regressor's weighted sum, and
its hold slack by 0.371 ns on the forwarded words: every rd_word bit leaves too early against word_clk on the
hold side. The flow cannot judge that pair itself, since a two-corner session mixes a forwarded clock's
latencies (R3-10), so it is balanced by hand; the runs so far and their figures are in the flow note (OpenROAD
flow of the byte logic) and its attempt records.

The model's termination sweeps (40, 50 and 60 ohm, 6 and 12 mm stub; Termination and stub sweeps of the model)
and its DR-6 run (DR-6 run of the model) were taken on the characterisations of the whole run of b38c6e9, with the tail limit of the
present adaptation: every sweep case ends its training and meets every row it measures, and 127 of 128 DR-6
runs settle by 65,536 UI (pending dr6_settling). The adapted pole sits on or next to a rail at every corner
(R3-2, pending).

The PRBS7 runs compare 136 bits a corner, which proves no low error rate. The timing margin is an estimate from
the model with 1 mV rms Gaussian input noise and 8 ps rms Gaussian strobe jitter. No compliance with any
standard is claimed.

Everything that is not met or not built yet is listed in signoff/pending, which CI prints. The design review's
findings and what covers each are in doc/design_review.rst, and the design failures met so far in
doc/design_notes.md.

## Tools

The project needs ngspice 45 with the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11 with the packages in
requirements.txt (klayout among them, for the layout), Magic for the kit's device generator, Verilator with a C++
compiler, cocotb and Icarus Verilog for the logic bench, Yosys, OpenROAD, OpenSTA and the OpenROAD flow scripts
(`$FLOW_HOME`) for the logic's physical flow, and `signoff`, the sign-off command installed on the machine, which the project needs and does not
contain. `signoff run` judges each configuration in signoff/ against the specification's limits
(signoff/lane.limits.toml and signoff/sumnode.limits.toml are locked copies) and runs the planted faults under
tests/faults/. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that everything that fails is
on the pending list.

## Use

Each command below works by itself on a fresh clone; make builds the Python environment (.venv) from
requirements.txt first.

Run the lane at the typical corner and draw its eye (build/lane_tt/eye_tt.png):

    make lane-tt

Pass the tests (build, pytest, `signoff run` on each configuration, and the pending list), as CI does:

    make check

Other targets, each writing its record into doc/ or printing it:

| Target | What it runs |
|---|---|
| `make review` | the design-review benches at their corners |
| `make offset-path` | the trim search through dfe_select and the demultiplexers, once without mismatch (about an hour of one ngspice) |
| `make zq-mismatch` | twenty mismatch samples of the ZQ search and the comparator at two corners |
| `make characterise CORNER=...` | the model bench at one corner, saving its characterisation under build/model/ |
| `make dr6`, `make sweeps` | the model's eight-seed, four-phase adaptation run and its termination and stub sweeps, on the saved characterisations (SWEEPS_RUN names their run) |
| `make logic` | the logic bench (cocotb on Verilator around the stated model in tests/cases/, the reset test on Icarus) |
| `make logic-synth`, `make logic-sta` | Yosys synthesis of the byte logic, and a pre-layout timing estimate in OpenROAD |
| `make flow` | the byte logic through the OpenROAD flow into build/flow, timed again one corner a session (bench flow; about 20 to 24 minutes and 34 to 40 CPU minutes with two threads) |
| `make layout`, `make layout-png` | the summing node's layout into build/layout/sumnode.gds, and its picture in doc/figures/ |
| `make sumnode-op` | the summing node's device operating points on the schematic at the four corners (bench sumnode_op) |
| `make figures RUN=...`, `make datasheet RUN=...` | the eyes, training trace and bathtub drawn from a whole run's build/signoff, then doc/datasheet.md from the same run |

`make` alone writes the channel model and the summing node's layout into build/.
