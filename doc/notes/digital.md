# Digital data path: dfe_select, demux, clkdiv

The three cells are static CMOS of sky130_fd_pr__nfet_01v8 and __pfet_01v8 at L = 0.15 um. Every flop is a
master-slave pair of transmission gates with minimum keepers and its own clock inverter. No cell has a reset.
All figures below are from the schematic with the estimated wire loads.

## dfe_select

Each phase has two branch inputs (ep/em, op/om), and a pair of pass gates picks one of them for the retime flop.
The gates are switched by the other phase's retimed decision, so d_even(n) = d_odd(n-1) ? ep : em and
d_odd(n) = d_even(n-1) ? op : om. The select is the loop of the speculative tap, and we kept it short: the
branch input goes through one inverter and one pass gate to the flop, and the pass-gate controls come from
an OAI21 and an AOI21 that are fed by the flop's two outputs in parallel, so neither control waits for the other.
The calibration forces enter those two gates as static inputs (cal_force0 or cal_force2 sets the select to
the +h1 branch, cal_force1 or cal_force3 to the -h1 branch, all low is mission).

d_even and err_r are retimed on the falling edge of clk0 by two copies of the same flop, and d_odd on the
falling edge of clk180. An error sample therefore leaves on the same edge as the data bit it belongs to.

The serialiser does not use the retimed outputs. It takes each phase's selected decision before the retime,
buffered off the flop's input node, and switches between them with clk0 and its complement (d_full = clk0 ?
odd : even). The selected decision is valid before the falling edge that opens its window, and it changes only
after the other phase's flop has switched or the next slicer result has arrived. Both come at least a flop
delay and a gate after the clk0 edge that closes its window, so the mux shows no stale bit while clk180 falls no
more than about 250 ps ahead of clk0 rising (an estimate from the stage delays). The pass gates
drive a two-stage buffer for each output, and a weak cross-coupled inverter pair between the two outputs'
middle nodes holds d_full and d_full_b within 31 to 65 ps of each other over the corners.

| Device | Size (um) | Why |
|---|---|---|
| branch input inverter | n 1.68, p 3.36 | drives the pass gate and the flop's input gate |
| select pass gates, slave pass gate | n 1.68, p 2.52 | clock to output and select delay |
| OAI21 / AOI21 loop inputs | n 2.52, p 5.04 stacked | the select control load (two pass gates) |
| flop outputs | n 1.68, p 3.36 | OAI/AOI, pass gates and the port buffer |
| d_full, d_full_b final stage | n 3.36, p 6.72 | 10 fF steering gate plus 30 fF of route |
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

Schematic, clocks from kit inverters with 40 ps source edges, slicer outputs arriving 300 ps after their clock
edge. Bench dfe_select_timing runs 80 bits (PRBS7 data, a random wrong branch, the last 16 bits forced with
cal_force0 and cal_force3) and checks d_even, d_odd, err_r, d_full and d_full_b bit by bit. Setup is the data
to clock offset at which the replica flop's clock to output has grown by 10 %.

| Figure (bench dfe_select_timing) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| slicer output arrival, ps | 301 | 295 | 301 | 305 |
| sampling edge to selected decision valid (d_valid_ps) | 390 | 405 | 419 | 377 |
| retime flop setup, ps | 90 | 113 | 120 | 66 |
| setup slack at the own falling edge, ps | 158 | 116 | 110 | 191 |
| sampling edge to d_full, ps | 807..834 | 863..892 | 857..903 | 766..791 |
| d_full to d_full_b skew, ps | 38 | 44 | 65 | 31 |
| errors, glitches | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| dfe_select supply current, mA | 0.34 | 0.35 | 0.33 | 0.32 |

The select budget (450 ps) and the setup slack (75 ps) hold at every corner. d_full moves 810 to 900 ps after
its sampling edge, about 200 ps later than the 700 ps of the timing budget. The retime flop alone takes about
160 ps from the falling edge at tt, so a serialiser behind the flops was later still (see the failures). The
model gets the real figure from model/blocks/digital.py (d_full_delay_s = 822 ps, d_full_skew_s = 19 ps,
select_delay_s = 80 ps at tt_025C_1v80, run through model.ngspice.standalone).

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

Deck benches/blocks/dfe_select_dr10.sp: strobe_rx (coarse 0), five slicers, dfe_select and clkdiv at
ss_125C_1v71, with fine_even 0 and fine_odd 31 (late=1) and the reverse (late=0). The summing node carries a
30 mV cursor and a 48 mV first post-cursor against h1 = 48 mV, so only the branch that the previous bit picks
is right. It was run through model.ngspice.standalone with the cells of 23:01 (strobe_rx) and 22:38 (slicer).

| Figure | late=1 | late=0 |
|---|---|---|
| clk180 rising minus clk0 rising minus 625 ps | +132 ps | -201 ps |
| slicer clock to output (worst) | 559 ps | 560 ps |
| sampling edge to selected decision | 659 ps | 654 ps |
| setup slack | -209 ps | -160 ps |
| decision errors (40 bits) | 21 | 29 |
| d_full against the retimed decisions | 32 | 18 |

DR-10 fails, and the cause is outside dfe_select. The slicers deliver their decisions 420 to 560 ps after the
clock edge at ss_125C_1v71 with about 30 mV of overdrive, against the 300 ps of the budget, so the selected
decision comes after the retime edge. The branch outputs themselves are right when read 1 ns after the edge.
The strobe clock's period also settles from 1295 to 1250 ps over the first 20 cycles, which moves the sampling
point by about 100 ps through the data eye that the deck centres on the early edges. d_full then differs from the
retimed decisions as well, because it carries the selected decision before the retime. The run must be repeated
when the slicer meets its 300 ps.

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

## Findings in other blocks

- slicer: clock to output is 420 to 560 ps at ss_125C_1v71 with 30 mV overdrive in the DR-10 deck, against the
  300 ps budget that dfe_select's timing assumes.
- strobe_rx: in the DR-10 deck the clock period settles from 1295 ps to 1250 ps over the first 20 cycles after
  start, so the delay drifts by about 100 ps while the AC-coupled input settles. At the largest fine-code
  difference clk180 sits 132 ps late or 201 ps early against clk0. dfe_select's serialiser keeps a stale bit
  off d_full while clk180 falls no more than about 250 ps ahead of clk0 rising (an estimate from the stage
  delays at ss_n40C_1v71, not a run).
- lane.spice: clkdiv's clk180 port is not used inside the cell.
- Interface: d_full is built from the selected decisions before the retime, not from d_even_r and d_odd_r. The
  value in each window is the same, and it moves about 100 ps earlier than a serialiser behind the flops could.

## Not run

- Mismatch, supply noise and the lane bench.
- A DR-10 run with slicers that meet their 300 ps budget (none existed by 23:08).
- A transistor run of the serialiser against phase skew. dfe_select_timing can move clk180 (skew180), but its
  odd slicer sources stay on the ideal clock, so the run would mix two effects.
- model/blocks/digital.py was run at tt_025C_1v80 only.
