# mosaic-tail datasheet

mosaic-tail is the DQ read slice of a GDDR-style DRAM interface on SKY130 (sky130A), for 1.8 V ±5 % and −40 to
125 °C. A slice receives one single-ended NRZ bit stream at 1.6 Gb/s (UI 625 ps) over our own board channel and
samples it with the byte's forwarded differential strobe at 800 MHz. It hands eight bits at 200 MHz to the byte
logic, which gears them to a 16-bit word at 100 MHz. A byte is eight slices, one strobe receiver and one logic
block.

## Design

Signalling is pseudo-open-drain. The DRAM's 40 ohm pull-down works against our 50 ohm termination to VDDQ, so
the line swings from VDDQ down to about 0.49 VDDQ. The pad reaches a PMOS-input preamp through a compensated
resistive attenuator (about 0.3). VREF comes from a resistor ladder across VDDQ whose taps sit at the attenuated
level, so the reference tracks the signal levels.

The channel is equalised by a pole-zero decision feedback equaliser. The first post-cursor is cancelled
speculatively: on each half-rate phase one slicer compares against +h1 and one against −h1, and the previous
decision selects the result. The rest of the post-cursor tail is cancelled by one IIR tap. A current DAC, driven
by the decisions serialised again to full rate, steers its current into a programmable res_high_po and
cap_mim_m3_1 pole network, and a small Gm pair turns the pole voltage into current in the preamp's loads. Each
decision therefore leaves a tail that decays geometrically, with an amplitude and a pole set by two codes.

A fifth slicer samples the summing node on the even phase against dLev ± h1 and gives the sign of the error. The
logic adapts dLev and h1, then the tail amplitude and pole by a sign-sign Steiglitz-McBride LMS update. The
strobe receiver has a coarse tap chain and a fine trim on each phase, and the VREF and strobe codes come from the
model's eye scan. The logic also runs ZQ calibration of the termination and the offset trim of all five slicers.

The strobe must toggle continuously from the start of training for as long as the byte reads. The logic's read
clock is divided from it, so the gearboxes, the adaptation and the PRBS checker stop with it, and the receiver's
clock phase settles over the first cycles after the strobe starts. After the strobe has stopped, the host runs the
codes and alignment phases again.

The preamp, the tail DAC and the pole network form the summing node, which is drawn with the PDK's PCells and
standard cells and simulated from its extracted netlist. The other blocks are hand-written SPICE subcircuits on
the PDK's devices, simulated as schematics with estimated wire loads. The bit-by-bit model takes every block
parameter from block simulations at the same corner, and the transistor lane carries PRBS7 with the codes that the
byte logic found on that model.

## Block diagram

```
 DRAM 40 ohm pull-down -- channel -- pad_esd --+-- termination, 50 ohm to vddq_term (tc)
                                                +-- attenuator --+
 vref_ladder (vr) ---------------------------------------------+-- preamp -- summing node (sum_p, sum_n)
                                     taildac (a) -- tailpole (p) -- Gm --^            |
                                         ^ d_full                                     |
                                         |      even: slicer +h1, slicer -h1 --+      |
                                         +----- odd:  slicer +h1, slicer -h1 --+-- dfe_select (cf)
                                                even: error slicer, dLev +/- h1 --+       |
                                                                                  demux 1:4 x 3 --> qe, qo, qx
 dqs_t, dqs_c -- pad_esd, termination, attenuator -- strobe_rx (co, fe, fo) -- clk0, clk180 -- clkdiv --> clk200
```

The h1 and error thresholds come from two threshold DACs (h and x codes) centred on a replica of the summing
node's common mode. Each DAC has a 2 kohm source into 1 pF, so a new code settles well inside the words that the
logic passes over after a pattern change; the lane bench prints each DAC's time constant at its corner
(thr_err_tau_ns and thr_h1_tau_ns, the slower direction). Every slicer has its own 6-bit trim.

## Lane ports

The slice is the subcircuit `lane` (cells/lane.spice). A code bus is one port a bit, LSB first. The last column
names the byte logic port that drives or takes each bus.

| Port | Direction | Bits | Function | Byte logic |
|---|---|---|---|---|
| dq | in | 1 | DQ pad | |
| dqs_t, dqs_c | in | 1 each | strobe pads | |
| vdd | supply | 1 | 1.8 V core supply | |
| vddq | supply | 1 | I/O supply of the pad cells, the VREF ladder and the strobe receiver | |
| vddq_term | supply | 1 | I/O supply of the DQ and strobe terminations, apart so that their current can be left out of the receiver energy | |
| vss | supply | 1 | ground | |
| pd | in | 1 | bias power-down, high to power down | |
| cal | in | 1 | opens the DQ attenuator's shunt leg and shorts the preamp inputs | cal |
| en_b | in | 1 | DQ termination off when high (the strobe legs stay on) | term_en_b |
| tc0 to tc5 | in | 6 | termination code of the DQ and strobe legs | term_code |
| vr0 to vr5 | in | 6 | VREF code | vref |
| co0 to co3 | in | 4 | strobe coarse delay | coarse |
| fe0 to fe4, fo0 to fo4 | in | 5 each | fine trim of clk0 and clk180 | fine_even, fine_odd |
| h0 to h5 | in | 6 | h1 threshold | h1 |
| x0 to x6 | in | 7 | error slicer threshold | err_code |
| a0 to a5 | in | 6 | tail amplitude | amp |
| p0 to p3 | in | 4 | tail pole | pole |
| tep0 to tep5, tem0 to tem5, top0 to top5, tom0 to tom5, tx0 to tx5 | in | 6 each | offset trims of the even +h1, even −h1, odd +h1, odd −h1 and error slicers | trim |
| cf0 to cf3 | in | 4 | dfe_select forced selection for offset calibration (ep, em, op, om) | cal_force |
| qe0 to qe3, qo0 to qo3 | out | 4 each | even and odd data words at 200 MHz, q0 the earliest | rd_even, rd_odd |
| qx0 to qx3 | out | 4 | error samples at 200 MHz | rd_err |
| clk200 | out | 1 | 200 MHz read clock from the strobe dividers | clk_rd |

## Byte logic ports

The byte logic is the module `dq_byte` (rtl/). Buses of the eight lanes are flat with lane l at the lowest bits
first, for example rd_even[4l +: 4], rd_word[16l +: 16] and trim[30l +: 30], where the trims run ep, em, op, om,
err at 6 bits each.

| Port | Direction | Bits | Clock | Function |
|---|---|---|---|---|
| pclk | in | 1 | | 100 MHz register and sequencer clock |
| presetn | in | 1 | | reset, active low, asserted asynchronously |
| psel, penable, pwrite | in | 1 each | pclk | APB control, no wait states |
| paddr, pwdata | in | 8, 32 | pclk | APB address and write data |
| prdata | out | 32 | pclk | APB read data |
| pready, pslverr | out | 1 each | pclk | tied to 1 and 0 |
| clk_rd | in | 1 | | 200 MHz read clock of the slices |
| rd_even, rd_odd, rd_err | in | 32 each | clk_rd | demultiplexed words of every lane |
| word_clk | out | 1 | clk_rd | 100 MHz word clock, rd_word changes on its falling edge |
| rd_word | out | 128 | clk_rd | aligned 16-bit words, bit 0 the earliest |
| pattern_word | out | 16 | pclk | PRBS7 for the host while CTRL.pattern is set |
| zq_cmp | in | 1 | none | ZQ comparator, 1 when the replica is stronger than the 200 ohm resistor |
| zq_code, zq_en_b | out | 6, 1 | pclk | ZQ replica code, and its enable (low only while the search runs) |
| term_code, term_en_b | out | 6, 1 | pclk | termination code shared by the byte, and termination off during offset calibration |
| cal, cal_force | out | 1, 4 | pclk | calibration mode, and the forced slicer (the same in every lane) |
| coarse, fine_even, fine_odd | out | 4, 5, 5 | pclk | strobe codes |
| vref | out | 48 | pclk | VREF code of each lane |
| trim | out | 240 | pclk | five offset trims of each lane |
| h1, err_code, amp, pole | out | 48, 56, 48, 32 | clk_rd | DFE codes of each lane |
| done, stopped | out | 1 each | pclk | sequence ended normally, or stopped by a flag |

## Registers

Addresses are byte addresses on paddr. Fields that are not listed read as zero. CONFIG, START and MARKER ignore
writes while the sequence runs. DFE, LINK (except the error slicer trim) and PRBS come from the read clock and read
as zero while a request to it is in flight.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] start (write 1), [1] ready (write 1, cleared at every phase change), [2] pattern, [14:8] phase enables in the order zq, read, offset, codes, align, adapt, prbs | enables 0x7F |
| 0x04 | STATUS | [3:0] phase, [4] waiting for ready, [5] busy, [6] done, [7] stopped, [10:8] lane in adaptation or PRBS check, [24:16] flags | |
| 0x08 | TIMEOUT | 4 bits a phase in the order of the enables, time-out of 2^(8 + field) + 1 pclk cycles | 4, 6, 6, 6, 4, 6, 4 |
| 0x0C | CONFIG | [7:0] ZQ settle cycles, [11:8] settle words, [15:12] blank words after a threshold change, [19:16] log2 of the PRBS7 words checked | 16, 8, 6, 10 |
| 0x10 | ZQ | [5:0] termination code, [13:8] replica code, [23:16] search restarts | 32, 32, 0 |
| 0x14 | STROBE | [3:0] coarse, [12:8] fine_even, [20:16] fine_odd | 0 |
| 0x18 | VREF_LO | VREF of lanes 0 to 3, bits [5:0] of each byte | 32 |
| 0x1C | VREF_HI | VREF of lanes 4 to 7, bits [5:0] of each byte | 32 |
| 0x20 | START | [6:0] dLev, [13:8] h1, [21:16] tail amplitude, [27:24] pole, the codes that adaptation starts from | 64, 32, 32, 8 |
| 0x24 | MARKER | [15:0] alignment marker, bit 0 the earliest | 0xF50C |
| 0x40 + 16 l | TRIM | [5:0] ep, [13:8] em, [21:16] op, [29:24] om trim of lane l | 32 |
| 0x44 + 16 l | DFE | [5:0] h1, [14:8] dLev, [21:16] tail amplitude, [27:24] pole of lane l | 32, 64, 32, 8 |
| 0x48 + 16 l | LINK | [5:0] error slicer trim, [14:8] error code, [19:16] slip, [20] order, [21] aligned | |
| 0x4C + 16 l | PRBS | [15:0] PRBS7 bit errors of lane l, saturating | 0 |

| STATUS phase | Value | STATUS flag | Bit |
|---|---|---|---|
| idle | 0 | ZQ time-out | 16 |
| ZQ | 1 | read time-out | 17 |
| read check | 2 | no strobe | 18 |
| offset | 3 | DQ toggling | 19 |
| codes | 4 | offset time-out | 20 |
| align | 5 | codes time-out | 21 |
| adapt | 6 | alignment time-out | 22 |
| PRBS | 7 | adaptation time-out | 23 |
| done | 8 | PRBS time-out | 24 |
| stopped | 9 | | |

The flags are cleared by the next start. The sequence of phases and what the host does in each are described in
Logic of a byte, Sequence.

## Codes

The ranges below are the design's. The measured range and step of each code at the four corners are in the block
notes (Front end, Strobe receiver, and Summing node: bias, preamp, tail DAC, tail pole).

| Code | Bits | Lane ports | Design range | Step | Set by | Register |
|---|---|---|---|---|---|---|
| termination | 6 | tc | 38 to 72 ohm at every corner | at most 2 % next to 50 ohm | ZQ calibration in the logic | ZQ[5:0] |
| VREF | 6 | vr | 0.60 to 0.85 VDDQ, referred to the pad | 0.4 % of VDDQ | model eye scan, written by the host | VREF_LO, VREF_HI |
| strobe coarse | 4 | co | at least 1.25 UI in all at the fast corner | one tap | model eye scan, written by the host | STROBE[3:0] |
| strobe fine, each phase | 5 | fe, fo | at least 1.2 of the largest coarse tap | at most 10 ps, monotonic | model eye scan, written by the host | STROBE[12:8], STROBE[20:16] |
| slicer trim, each of five | 6 | tep, tem, top, tom, tx | ±48 mV at the slicer input | 1.5 mV | offset calibration in the logic | TRIM, LINK[5:0] |
| h1 threshold | 6 | h | 0 to 150 mV | 2.4 mV | adaptation | DFE[5:0] |
| dLev | 7 | | 0 to 500 mV | 4 mV | adaptation | DFE[14:8] |
| error threshold | 7 | x | 0 to 500 mV | 4 mV | dLev ± round(0.6 h1), computed by the logic | LINK[14:8] |
| tail amplitude | 6 | a | realised h2 of 0 to 40 mV at the slicer input at the longest tau | one table for each pole code | sign-sign SM adaptation | DFE[21:16] |
| tail pole | 4 | p | code 0 the shortest tau, 15 the longest | 15 % in tau | sign-sign SM adaptation | DFE[27:24] |

The strobe codes hold only near the die temperature at which they were chosen. Nothing in the slice or the logic
follows the strobe path's delay, which grows with temperature while the data path's hardly moves, and codes chosen
at −40 °C fail at 125 °C at the slow corner. After the die temperature has moved, the host chooses and writes the
strobe codes again and runs the alignment phase again.

## Results

The tables below are generated from a whole `signoff run` of each configuration in signoff/. Each table names
its run, its report's time and its verdict. Every row of the specification appears at every corner at which it
is held, with the source of its figure and its status. A row with no figure in the run's values is shown as not
measured, and a row that is missed and listed as open carries the reason from the pending list.

The Source column is read from the cells that each row's runs simulated, as the run kept them. A schematic is the
hand-written cells with estimated wire loads, and a block named as extracted was simulated from the netlist
extracted from its layout. Rows of the model bench are estimates of the bit-by-bit model, characterised at the same
corner on the cells named. The logic bench simulates the RTL, and the flow bench times the routed logic.

<!-- datasheet: results lane sumnode crossed -->

The PRBS rows compare the number of bits given in row prbs_bits, which proves no low error rate. The timing margin
is an estimate from the model, with 1 mV rms Gaussian input noise and 8 ps rms Gaussian strobe jitter. No
compliance with any standard is claimed.

## Logic

The byte logic is built from the RTL that the logic bench simulates by the stock OpenROAD flow scripts (ORFS) on
the sky130hd standard cells, through synthesis, placement, clock tree and detailed routing. The flow bench then
extracts the routed layout's parasitics twice, with the PDK's maximum RC rules for the slow Liberty corner
(ss_100C_1v60) and the minimum for the fast one (ff_n40C_1v95), and times each corner in its own OpenSTA session
with a 5 % derate. Rows logic_setup_slack, logic_hold_slack and logic_route_violations above are its figures.

<!-- datasheet: flow -->

## Model records

The two records below are copied from the project's records of its longer model runs. Both are model only, on the
characterisation files that each names.

<!-- datasheet: sweeps -->

<!-- datasheet: dr6 -->

## Figures

Each caption below is written by the generator: those of the eyes, the training trace and the bathtub by
scripts/figures.py (`make figures`), which draws them from the same run as the results, and those of the channel
and the layout from the commands that draw them.

<!-- datasheet: figures
channel.png
eye_tt_025C_1v80.png
eye_ss_125C_1v71.png
eye_ss_n40C_1v71.png
eye_ff_n40C_1v89.png
training_tt.png
bathtub_tt.png
sumnode_layout.png
-->

## Open items

The project's own open items, copied from the pending list of the tree that made the run. Rows of the
specification that are open appear in the results above.

<!-- datasheet: open -->
