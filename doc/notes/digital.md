# Digital data path: dfe_select, demux, clkdiv

The three cells are static CMOS of sky130_fd_pr__nfet_01v8 and __pfet_01v8 at L = 0.15 um. Every flop is a
master-slave pair of transmission gates with minimum keepers and its own clock inverter. No cell has a reset.
All figures below are from the schematic with the estimated wire loads.

## dfe_select

Each phase has two branch inputs (ep/em, op/om), and a pass gate pair picks one of them straight from the
slicer outputs onto the phase's selected node (even_sel, odd_sel), which the retime flop samples. Without the
first lane's input inverters the selected node carries the decision itself, which the serialiser's output
stage needs one gate sooner. The select takes about 160 ps at ss_125C_1v71 against 105 ps with those
inverters, because the node now also carries the output stage. The
gates are switched by the other phase's previous decision, so d_even(n) = d_odd(n-1) ? ep : em and
d_odd(n) = d_even(n-1) ? op : om. The pass-gate controls come from an OAI21 and an AOI21 that take the two
polarities of that decision in parallel. The calibration forces enter those two gates as static inputs
(cal_force0 or cal_force2 sets the select to the +h1 branch, cal_force1 or cal_force3 to the -h1 branch, all
low is mission).

The even select takes d_odd(n-1) from the odd flop's output. The odd select takes d_even(n-1) from the even
flop's master, which follows even_sel while clk0 is high and holds it after clk0 falls, so it is valid as
soon as the even decision is and does not wait for clk0 falling. The odd phase can then lead its place by
the whole fine range without its select arriving late. The even select cannot use the odd master the same
way, because with clk180 early that master would pass the odd branch outputs while sel_o moves, and the even
flop would sample them.

d_even and err_r are retimed on the falling edge of clk0 by two copies of the same flop, and d_odd on the
falling edge of clk180. Each port takes its flop's qn through one inverter, so an error sample leaves on the
same edge and through the same gates as the data bit it belongs to.

The serialiser takes each phase's selected node before the retime. A window latch (hold) is set by a pulse
from a delayed copy of clk0 and reset by a pulse from a delayed copy of clk180, each a chain of thirteen
inverters and a NAND of its 8th and 13th taps. The delay follows the slicer and the select over the corners
to within a gate, so the window opens just after the worst decision at 5 mV is valid (about 500 ps after the
edge at the slow corners, 300 ps at ff_n40C_1v89). A skew between the trimmed phases moves only that phase's
window. The output stage is an AND-OR-invert gate for each output (even_sel with hold, odd_sel with hold_b)
and an inverter of four times minimum for the tail DAC. While hold and hold_b are both high for a moment,
an output can only take its new value early or keep its old one, so neither output glitches. The price is
that a rising d_full follows hold and a falling one waits for hold_b, about 100 ps later at the slow corners.

| Device | Size (um) | Why |
|---|---|---|
| select pass gates, slave pass gate | n 1.68, p 2.52 | driven by the slicer output itself |
| OAI21 / AOI21 loop inputs | n 2.52, p 5.04 stacked | the select control load (two pass gates) |
| flop outputs | n 1.68, p 3.36 | OAI/AOI, pass gates and the port buffer |
| delay chains | n 0.84, p 1.68, 13 each | the same gate as the select's own buffers, so they track it |
| window latch NANDs | n 6.72 stacked, p 5.04 | drive both output gates |
| output AOI22 | n 3.36 stacked, p 5.04 stacked | drives the output inverter |
| d_full, d_full_b final stage | n 3.36, p 6.72 | 10 fF steering gates plus 30 fF of route |
| keepers | minimum | |

| Port | Dir | Function |
|---|---|---|
| vdd, vss | | supply |
| clk0, clk180 | in | even and odd half-rate clocks |
| ep, em, op, om | in | slicer outp of the +h1 and -h1 branches, even and odd |
| err | in | error slicer outp, even phase |
| cal_force0 .. cal_force3 | in | force d_even to ep, em and d_odd to op, om; static |
| d_even, d_odd | out | retimed decisions, to the demultiplexers |
| d_full, d_full_b | out | full-rate stream and its complement, to the tail DAC |
| err_r | out | retimed error sample |

## clkdiv

Two toggle flops of the same kind: the first is clocked by clk0 through four inverters and gives clk400, the
second is clocked by the first one's output node and gives clk200. Each output has a two-stage buffer. clk180 is
a port only and is not connected inside, so the odd clock carries no divider load. The start phase is whatever
the flops power up in, and the logic finds the word alignment.

d_odd changes just after clk0 rises and d_even just after clk0 falls, so a 400 MHz edge that follows clk0
rising lands between the two. The divider's delay grows faster than the data's clock to output from ff to ss,
so the edge moves towards the next d_even transition at the slow corners and towards the last d_odd transition
at ff. d_odd also carries the skew between the phases' trims and d_even does not. The input chain length sets
this balance (see the failures).

## demux

The input is inverted once and split on both edges of clk_half. The half taken on the rising edge goes through a
latch that is open while clk_half is low, so both halves change after the falling edge of clk_half. clk_quarter
follows clk_half rising by one flop delay, so the second 1:2 stage on both edges of clk_quarter samples mid-way.
A final bank of four flops on clk_quarter rising gives q0..q3, which change together once every 5 ns, q0 the
earliest bit. Each output drives the byte logic through an estimated 20 fF.

## Figures

Schematic, through `signoff sim`, clocks from kit inverters with 40 ps source edges. Bench dfe_select_timing
runs 80 bits (PRBS7 data, a random wrong branch, the last 16 bits forced with cal_force0 and cal_force3) and
checks d_even, d_odd, err_r, d_full and d_full_b bit by bit. The slicer outputs arrive at the slicer's own
worst clock to output at 5 mV for the corner, chosen by the supply in the deck: 295 ps at 1.71 V, 225 ps at
1.8 V and 170 ps at 1.89 V (bench slicer_timing gives 292, 276, 220 and 168 ps). Setup is the data to clock
offset at which a replica flop's clock to output has grown by 10 %, with the odd select's load on its
master. A selected node that moves up to 100 ps after its own retime edge still counts against that bit.
d_full is read in each bit's window, from 300 ps after its sampling edge for one UI.

| Figure (bench dfe_select_timing) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| slicer output arrival at the select, ps | 242 | 303 | 323 | 191 |
| sampling edge to selected decision valid (d_valid_ps) | 299 | 463 | 400 | 232 |
| retime flop setup, ps | 100 | 140 | 143 | 80 |
| setup slack at the own falling edge, ps | 239 | 32 | 106 | 321 |
| sampling edge to d_full rising, latest, ps | 482 | 627 | 612 | 377 |
| sampling edge to d_full falling, latest, ps | 559 | 731 | 722 | 427 |
| earliest d_full transition, ps | 447 | 577 | 571 | 353 |
| d_full to d_full_b skew, ps | 103 | 133 | 133 | 74 |
| errors, glitches | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| dfe_select supply current, mA | 0.71 | 0.76 | 0.71 | 0.71 |

The setup slack holds at every corner. d_full now moves 450 to 730 ps after its sampling edge at the slow
corners and tt (353 to 427 ps at ff_n40C_1v89), against 810 to 900 ps before. It is later than the 450 ps
working figure, because the window must wait for the worst 5 mV decision and the serialiser adds two gates
after it. The two delay chains and the output stage doubled the supply current, to 0.71 to 0.76 mA against
the 0.5 mA budget line of select, serialiser and retimers. model/blocks/digital.py (the model's) still
measures d_full with slicer outputs at 300 ps and was not rerun.

Bench demux_function runs dfe_select with both branches equal, clkdiv and the three demultiplexers for 96 bits
and compares the words with the stream, aligned by search. The margins are taken at the demultiplexer's own
clock nodes against the data at its input.

| Figure (bench demux_function) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| words compared per stream | 8 | 9 | 8 | 8 |
| word errors, three streams | 0 | 0 | 0 | 0 |
| last d_odd transition to capture edge, ps | 276 | 370 | 345 | 209 |
| capture edge to next d_even transition, ps | 276 | 161 | 179 | 343 |
| capture edge to next err_r transition, ps | 249 | 135 | 145 | 322 |
| three demultiplexers and clkdiv, mA | 0.50 | 0.47 | 0.44 | 0.49 |

The same deck with clk180 moved against clk0 (skew180), run through model.ngspice.standalone: at
ff_n40C_1v89 with +100 ps the d_odd margin is 106 ps and no word is wrong, and at ss_125C_1v71 with +150 ps
the d_odd margin is 222 ps and no word is wrong. Together with dfe_select the digital path draws about 0.8 mA against the 1.7 mA of the two budget
lines.

## DR-10 review run

Bench dfe_select_dr10 puts strobe_rx (coarse 0), five slicers, dfe_select and clkdiv together, with
fine_even 0 and fine_odd 31 (late=1) and the reverse (late=0). Each strobe leg is driven at POD levels from
about 25 Ω through the attenuator cell, as in the lane. The summing node carries a 30 mV cursor and a 48 mV
first post-cursor against h1 = 48 mV, so only the branch that the previous bit picks is right. A first run of
14 ns finds a clk0 edge after the strobe has settled, and the data sources are moved onto it (parameter dly)
before the judged run, so the deck does not depend on strobe_rx's latency. The setup slack takes the 140 ps
setup of dfe_select_timing at ss_125C_1v71 at both corners.

| Figure (bench dfe_select_dr10) | ss_125C_1v71 late=0 | ss_125C_1v71 late=1 | ss_n40C_1v71 late=0 | ss_n40C_1v71 late=1 |
|---|---|---|---|---|
| clk180 rising minus clk0 rising minus 625 ps | −144 | +106 | −140 | +106 |
| slicer clock to output, worst | 270 | 274 | 263 | 263 |
| sampling edge to selected decision valid | 340 | 451 | 334 | 424 |
| setup slack at the own falling edge | 117 | 25 | 112 | 44 |
| sampling edge to d_full rising / falling, latest | 610 / 707 | 648 / 708 | 593 / 699 | 610 / 701 |
| decision errors (40 bits) | 0 | 0 | 0 | 0 |
| d_full against the retimed decisions, mismatches | 0 | 0 | 0 | 0 |

All figures in ps, schematic, through `signoff sim` (--at late=0,1). DR-10 is met at both slow corners: the
setup slack is at least 25 ps at the largest fine-code difference, every decision is right, and the tail
DAC's inputs equal the retimed decisions in every bit. With clk180 late, the even select waits for the odd
flop, which is why late=1 has the smaller slack. In these runs clk0's edge is 50 ps (10 to 90 %) and its high
time 600 to 617 ps at ss_125C_1v71.

## Design failures

- The first dfe_select_timing deck did not finish in 12 minutes: 2000 devices, a 2 ps step limit and every
  node saved. We save only the judged vectors, allow a 10 ps step, use seven setup replicas for each polarity,
  and load the outputs with the demultiplexer's input capacitance. It now runs in about 80 s.
- A serialiser on the retimed outputs, switched by a C-element on clk0 and clk180, gave d_full 980 ps after the
  sampling edge at tt. The flop's output inverters were also overloaded (70 ps). We upsized them and moved the
  serialiser to the selected decisions, switched by clk0 (841 to 877 ps, then 807 to 834 ps with two-stage
  output buffers).
- d_full and d_full_b were 63 ps apart at tt, because the pass gates open through the pfet on one edge and the
  nfet on the other. A weak cross-coupled pair between the buffers' middle nodes brought it to 38 ps.
- clkdiv with six input inverters left only 225 ps between the sampling edge and the next d_even transition at
  tt, and with two the demultiplexer made 3 word errors at ff_n40C_1v89 with clk180 100 ps late (skew180 =
  100p), because d_odd then changed about 100 ps before the capture edge. Four inverters pass both.
- The demux_function margins were first taken at the rising edges of the local clocks. A flop's master closes
  when the earlier of its two clocks falls, one inverter sooner, so the bench now measures there.
- The first select used one OAI21 and an inverter for the other polarity. At ss_n40C_1v71 the decision was valid
  at 453 ps with 76 ps of slack. Tristate inverters in place of the pass gates were slower (476 ps). Moving the
  forces onto the branch inputs took the logic out of the loop but put it on the slicer path: an AOI22 version
  made 65 errors (the stacked pfets were too weak, 620 ps), and a pass-gate version was valid at 495 ps. The
  fix is the OAI21 and AOI21 pair fed from both flop outputs, 419 ps with 110 ps of slack.

- A serialiser on clk0 alone moved d_full 810 to 900 ps after its sampling edge, half a UI after the
  decision was valid. A window from delayed copies of each phase's clock replaced it.
- The first window latch was a pair of NOR gates driving the pass gates, and a three-gate pulse at
  ss_125C_1v71 could not flip it (one node stopped at 0.9 V). The latch is now a pair of NAND gates set by
  five-gate pulses, and a NAND pulse needs an even tap first: with an odd one the window opened on the
  falling edge.
- Pass gates between small buffers and the output inverter shared charge with it: when the window opened the
  buffered decision was pulled back to its old value for about 100 ps, and d_full had 12 glitches in 80 bits
  (ff_n40C_1v89). The output stage is now an AND-OR-invert gate, which nothing behind it can pull.
- With the window taken from a latch output and its buffered complement, the weak cross-coupled pair between
  the two outputs held the falling one until the other phase's enable had gone, and fed that delay to both.
  The pair was removed.
- With clk180 150 to 200 ps early, the odd select waited for the even flop's output after clk0 falling, and
  odd decisions were retimed wrong (DR-10, ss_125C_1v71, late=0, slack down to −132 ps). The odd select now
  takes the even flop's master.
- The DR-10 deck first placed its data on a clk0 edge fixed in the deck. When strobe_rx changed its input
  stage, the clock started 2.7 ns later, the slicers sampled near the data edges, and 31 of 40 decisions were
  wrong. The deck now finds the edge in a first run.
- The first judges counted a glitch as the difference between all d_full transitions and those expected from
  the median delay, and read each bit at the median delay plus half a UI. With rising and falling transitions
  100 ps apart, a transition near the end of the run counted as a glitch at tt_025C_1v80. The judges now count
  transitions in each bit's own window and read each bit where the windows overlap least.

## Findings in other blocks

- tail DAC: d_full rises up to 648 ps and falls up to 708 ps after its sampling edge at ss_125C_1v71 in the
  DR-10 deck (627 and 731 ps in dfe_select_timing with the slicer's worst 5 mV decision), 482 and 559 ps at
  tt_025C_1v80 and 377 and 427 ps at ff_n40C_1v89. d_full and d_full_b overlap: at each change the output
  that rises moves first.
- strobe_rx: in the DR-10 deck, with the legs driven through the attenuator, clk180 sits 140 to 144 ps early
  or 106 ps late against clk0 at the largest fine-code difference, and clk0's high time is 600 ps (late=0) at
  ss_125C_1v71. With the legs driven from 1 kΩ instead, clk0 started 2.7 ns later and its edge took 235 ps.
- lane.spice: clkdiv's clk180 port is not used inside the cell.
- model/blocks/digital.py instantiates dfe_select with slicer outputs at 300 ps; its d_full figure predates
  the new serialiser.

## Not run

- Mismatch, supply noise and the lane bench.
- dfe_select_dr10 at tt_025C_1v80 and ff_n40C_1v89.
- A transistor run of the serialiser against phase skew outside DR-10. dfe_select_timing can move clk180
  (skew180), but its odd slicer sources stay on the ideal clock, so the run would mix two effects.
- demux_function was run at ss_125C_1v71 and ff_n40C_1v89 only with this dfe_select (no word errors; setup
  and hold margins 293 and 190 ps, and 172 and 367 ps).
- model/blocks/digital.py was not rerun.
