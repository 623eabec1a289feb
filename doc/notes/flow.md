# OpenROAD flow of the byte logic

The byte logic (rtl/*.sv, top dq_byte) goes through the stock flow of OpenROAD-flow-scripts at $FLOW_HOME on
platform sky130hd. `make flow` runs flow/flow_bench.py, which is also bench `flow` of signoff/lane.toml. It
clears build/flow, runs ORFS up to the detailed route with flow/config.mk as DESIGN_CONFIG and build/flow as
WORK_HOME, and then times the routed database again, one corner a session. Nothing of ORFS is copied into the
repository, and everything the flow writes stays under build/flow.

## Flow

| Step | What runs | Our settings |
|---|---|---|
| synthesis | ORFS's own Yosys script, front end read_slang (SYNTH_HDL_FRONTEND = slang) | ABC_CLOCK_PERIOD_IN_PS = 2500, ADDER_MAP_FILE empty |
| floorplan | square die from the utilisation, tap cells, the platform's grid | CORE_UTILIZATION = 35 |
| placement | pins (rd_word and word_clk on the top edge, flow/io.tcl), global placement, port buffers, repair_design, legalisation | PLACE_DENSITY = 0.50, CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2, CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, PRE_IO_PLACEMENT_TCL |
| clock tree | TritonCTS, then flow/post_cts.tcl | SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL |
| global route | FastRoute with 30 % of met1 and 70 % of met2 (flow/fastroute.tcl), repair_design and repair_timing on its parasitics, antenna repair, then diodes against ratios 20 % below the kit's (flow/antenna.tcl) | FASTROUTE_TCL, PRE_GLOBAL_ROUTE_TCL, POST_GLOBAL_ROUTE_TCL |
| detailed route | TritonRoute, antenna repair and reroute | |
| timing | for each corner, flow/extract.tcl (OpenRCX with the kit's max or min rules) and flow/sta.tcl in `sta` | |

Both repairs see CORNERS = slow fast, with sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib as SLOW_LIB_FILES and FAST_LIB_FILES, a setup margin of 0.4 ns
and a hold margin of 0.1 ns (SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN), and the bench's thread count as NUM_CORES
(two by default). The setup margin is wide because the flow estimates wires with the platform's RC and the bench
extracts them with the kit's max RC at the slow corner.
SKIP_REPORT_METRICS = 1 leaves out ORFS's own reports, because the bench times the design itself.

The placement and routing settings keep the flow within 40 CPU minutes (CPU time, below). Every cell is padded
by one site on each side when it is legalised, and by two in global placement, so that neighbours never share
the met1 tracks of their pin access. flow/global_route.tcl replaces ORFS's pin_access call in the global route
step with a no-op, because the detailed router searches every pin's access again for itself. The global router
then takes each pin from its shape. It gets only 30 % of met1 and 70 % of met2, so that more of its wires go to
met3 and met4, which stayed below 16 % used with half of met1, and met1 is left to pin access. After ORFS's own
antenna repair, flow/antenna.tcl puts in diodes against ratios 20 % below the kit's.

The synthesis is ORFS's, not ours (rtl/synth.tcl, `make logic-synth`): with SYNTH_HDL_FRONTEND = slang its script
calls read_slang, which is built into this Yosys, so no plugin is loaded. ORFS takes the delay target for ABC
from the first -period in the SDC and reads it as picoseconds, so the target is set in the configuration. ABC
maps with the typical Liberty, where a gate takes about half of its time at ss_100C_1v60, so the target is half
the clk_rd period. The adder mapping is left out because the kit's full adders made the read clock's counts
slower in an earlier estimate (Logic of a byte, Timing).

After the tree is built, flow/post_cts.tcl sets ::clock_tree_built, sources rtl/dq_byte.sdc again (through
DQ_BYTE_SDC, because SDC_FILE is unset in that step), estimates parasitics, runs repair_timing_helper and
legalises. The port budgets then count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl,
at_mean_arrival). flow/padding.tcl gives sky130_fd_sc_hd__conb_1 one site of padding on each side before every
legalisation (PRE_REPAIR_TIMING_POST_PLACE_TCL, PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL, and in
the post-tree step), because conb_1 beside some cells breaks npc.2.

## Constraints

rtl/dq_byte.sdc keeps clk_rd at 200 MHz and pclk at 100 MHz, the 5 % early and late derate, and the port budgets
and crossing bounds of the logic note. The word clock is a generated clock on its port, clk_rd divided by 2.

| Ports | Clock | Budget |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk, from the mean arrival | 2.0 ns max, 0.1 ns min |
| prdata and the other pclk outputs | pclk, from the mean arrival | 2.0 ns max, 0.0 ns min |
| rd_even, rd_odd, rd_err | clk_rd, from the mean arrival | 1.0 ns max, 0.1 ns min |
| h1, err_code, amp, pole | clk_rd, from the mean arrival | 1.0 ns max, 0.0 ns min |
| rd_word, tree built and one corner loaded | word_clk falling, at the pins | within 0.5 ns of word_clk (setup multicycle 0, hold -1) |
| rd_word, otherwise | clk_rd, from the mean arrival | 1.0 ns max, 0.0 ns min |

rd_word changes as word_clk falls and is taken on the next rising edge, half a word later, so the two are
compared on the falling edge that launches both. The comparison needs the built tree, because an ideal port
clock lacks the clock-to-output delay of its register, and it needs one corner in the session. With two corners
loaded, OpenSTA gave the word clock latencies of the other corner (review finding R3-10), and the flow saw
−1.77 ns of setup and −3.33 ns of hold on rd_word that neither corner has. The SDC therefore budgets rd_word on
clk_rd in the flow, and the bench judges the forwarded pair in its own sessions. It tells the cases apart by
the number of corners that /opt/signoff/sdc.tcl measures on clk_rd.

Because the flow cannot see the forwarded pair, it is balanced in the design. Each word register drives only
its port, as word_clk's register does, and the marker search and the PRBS checker read a copy that resets to
ones (so that synthesis keeps the two apart). rd_word and word_clk leave on the top edge (flow/io.tcl).

## Timing of the routed design

For each corner flow/extract.tcl reads 5_route.odb, extracts parasitics with OpenRCX and the kit's rules
(rules.openrcx.sky130A.max.calibre with ss_100C_1v60, min with ff_n40C_1v95), writes the SPEF and a netlist
without fillers and taps, and counts the core cells and their area. flow/sta.tcl then runs in a fresh `sta`:
one Liberty, the netlist, that corner's SPEF, ::clock_tree_built set, the SDC, and the SPEF read again because the SDC's loads are timed
only then. It writes the worst slack over every path group (setup, recovery and output budgets for max; hold,
removal and output holds for min), and the paths, skew and check_setup beside it.

The bench prints setup_slack_ns and hold_slack_ns as the worse of the two corners, the per-corner figures
(setup_slack_ss_ns, setup_slack_ff_ns, hold_slack_ss_ns, hold_slack_ff_ns), route_violations, cells, area_um2,
wall_minutes and cpu_minutes. route_violations counts the entries of the router's last report
(5_route_drc.rpt), which must agree with the last count in its log. A step that fails, a missing report, an
unread line or a disagreement exits non-zero. tests/test_flow_report.py (18 cases) holds the readers to known
answers from tests/cases/flow_*, the worse corner in both orders, and missing, garbled and unfinished reports.

## CPU time

The flow must take at most 40 CPU minutes, user and system time of every process it starts, with no route
violations left. The bench prints its own figure (cpu_minutes, from the children's resource usage), and ORFS
writes each step's CPU time at the end of the step's log.

| Step | Run 12 | Run 11 | Run 10 (four threads) |
|---|---|---|---|
| synthesis and floorplan | 0.9 min | 1.1 min | not kept |
| placement | 2.5 min | 2.7 min | not kept |
| clock tree | 1.2 min | 1.0 min | not kept |
| global route | 3.9 min | 3.3 min | not kept |
| detailed route | 24.3 min | 30.6 min | 118 min |
| fillers, extraction and timing of two corners | 0.8 min | 1.0 min | not kept |
| all | 33.5 min | 39.7 min | 153 min |

The detailed router searches pin access first and then routes in iterations, each of which rips up and
reroutes the regions left with violations. Its first pass in run 12 took 14.7 minutes: pin access 2.6,
iteration 0 5.1 (4,318 violations left), iteration 1 4.7 (657 left), and the rest in iterations 2 to 6. The
router then found 12 antenna violations, and ORFS's loop put in 19 diodes and routed again, with its own pin
access, for about 5.7 minutes more.

What cost most before (run 1 of the attempt record, stopped after two iterations):

- pin access twice, in the global route step and again in the detailed router, 7.1 and 7.4 minutes, mostly in
  choosing compatible access among the cells that abut in a row (10,561 groups),
- 7,092 violations after iteration 0, 2,820 of them met1 shorts, so that iterations 0 and 1 took 8.4 and 6.8
  minutes and the router needed six.

Padding every cell cut the detailed router's pin access to 2.8 minutes, leaving it out of the global route
saved the other search, and moving wires from met1 and met2 to met3 and met4 took iteration 0 to 4,318
violations. Taking more of met1 and met2 away (20 % and 60 %, run 13) gave 3,806, but the longer upper-layer
wires left 25 antenna violations and a third route pass, and 38.8 minutes in all. Without the margin's diodes
(run 14) the flow took 37.2 minutes, of which the router's first pass was 16.8. Run 12 is what the flow runs.

## Results

| Run | Setup ss | Setup ff | Hold ss | Hold ff | Route violations | Cells | Area | Wall, CPU |
|---|---|---|---|---|---|---|---|---|
| 2: 35 %, ABC 5000 ps | −0.331 ns | +0.334 ns | −0.645 ns | +0.019 ns | 0 | 14,632 | 158,033 µm² | 22.2 min, 70.5 min |
| 5: comparison in two steps, half of met1, kit's max and min RC | −0.862 ns | −0.089 ns | +0.265 ns | +0.104 ns | 0 | 14,707 | 159,902 µm² | 17.6 min, 55.2 min |
| 6: word registers drive only their ports, pins on one edge | −0.934 ns | +0.179 ns | +0.058 ns | +0.083 ns | 0 | 16,421 | 174,377 µm² | 22.8 min, 61.9 min |
| 7: the search's own copy, forwarded registers dfrtp_4 | −0.249 ns | +0.112 ns | +0.103 ns | +0.106 ns | 0 | 15,775 | 167,606 µm² | 23.9 min, 74.0 min |
| 8: forwarded registers as the flow sized them, 0.3 ns setup margin, tail limit | −0.283 ns | +0.102 ns | +0.206 ns | +0.104 ns | 0 | 15,846 | 168,870 µm² | 25.7 min, 83.2 min |
| 9: forwarded registers dfrtp_2, their port buffers buf_4, 0.4 ns setup margin | −0.191 ns | +0.134 ns | +0.166 ns | +0.104 ns | 0 | 15,888 | 169,888 µm² | 23.7 min, 75.5 min |
| 10: error code in three parts, forwarded registers dfrtp_4, words' port buffers buf_4, word_clk's kept (whole run of 7b3bf92, `signoff run`) | −0.030 ns | +0.240 ns | −0.287 ns | +0.103 ns | 0 | 15,544 | 168,126 µm² | 27.4 min, 84.8 min |
| 11: cells padded, the global router's pin access left out, two threads | −0.105 ns | +0.244 ns | −0.241 ns | +0.106 ns | 0 | 15,771 | 170,474 µm² | 24.2 min, 39.7 min |
| 12: 30 % of met1 and 70 % of met2 for global routing, diodes against ratios 20 % below the kit's | −0.145 ns | +0.263 ns | −0.371 ns | +0.106 ns | 0 | 15,740 | 171,391 µm² | 19.7 min, 33.5 min |
| 13: 20 % of met1 and 60 % of met2, no margin's diodes | −0.079 ns | +0.280 ns | −0.327 ns | +0.086 ns | 0 | 15,746 | 170,666 µm² | 21.4 min, 38.8 min |
| 14: as 12, no margin's diodes | −0.140 ns | +0.263 ns | −0.372 ns | +0.106 ns | 0 | 15,740 | 171,391 µm² | 20.4 min, 37.2 min |

Runs 1 to 10 are `flow_bench.py --threads 4` and runs 11 to 14 `flow_bench.py --threads 2` (attempts 2 to 5 of the
CPU record, work folders run2 to run5), each on the tree of its day, with other work on the machine. All figures are
from the routed layout with extracted parasitics, the platform's nominal RC in run 2 and the kit's max RC at
ss_100C_1v60 and min RC at ff_n40C_1v95 from run 5. Cells and area count the core cells of the routed database,
clock and repair buffers included, and leave out taps, fillers and antenna diodes.

The worst paths at ss_100C_1v60:

| Run | Worst path | Cause |
|---|---|---|
| 2 | h1_offset to err_down, five maj3 | ABC's target of 5000 ps |
| 3, 4 | weighted to vote_pole_up, five maj3 (global-route estimate) | the regressor's comparison in one cycle |
| 5 | rd_word against word_clk, every bit, −0.15 to −0.86 ns | the word registers also fed the search and the checker through a buffer |
| 6 | slip to match, through the candidate and a 16-bit comparison | the search compared the candidate |
| 7 | rd_word, every bit, −0.065 to −0.249 ns; paddr to prdata −0.234 ns | dfrtp_4's clock to output; the flow's RC against the kit's max RC |
| 8 | rd_word, every bit, −0.034 to −0.283 ns; h1_offset to err_down −0.032 ns | the wires after each dfrtp_1 and port buffer (below) |
| 9 | rd_word, every bit, −0.039 to −0.191 ns; h1_offset to err_down −0.033 ns | word_clk about 0.15 ns ahead of the words' centre, spread 0.15 ns |
| 10 | hold: rd_word, every bit, −0.090 to −0.287 ns; setup: plane_ones to weighted −0.030 ns | word_clk's clkdlybuf4s15_1 delayed it by more than the 0.15 ns meant; dfrtp_4 widened the spread |
| 11 to 14 | hold: rd_word, −0.241 to −0.372 ns at worst; setup: plane_ones to weighted[20], −0.079 to −0.145 ns | as in run 10, moved by the placement and the layers |

In run 8 the 128 word registers' clock arrivals agreed within 0.033 ns. Their clock-to-output delays ran from
0.81 to 0.98 ns on 5 to 25 fF, and the port buffers (clkdlybuf4s15_1, which buffer_ports chose) from 0.45 to
0.60 ns on 10 to 23 fF, so the bits spread over 0.25 ns, and with the 5 % derate on both sides of the pair the
window of ±0.5 ns less 0.2 ns of setup uncertainty no longer held them. The hold side kept 0.21 ns at
ss_100C_1v60.

## Problems met

- With one thread, 40 % utilisation and the platform's density of 0.60 (run 1), pin access took 6.5 minutes in
  each of global and detailed routing, and the detailed router began with 9,337 violations (mostly met1
  shorts) and took 9.5 minutes an iteration. The run was stopped at its third iteration. At 35 % and 0.50 with
  four threads (run 2) the router began with 7,903 and reached 0 after six iterations.
- The floorplan step's repair_timing met the unbuffered read-clock reset (about 1,900 flops) and went through
  1,200 iterations without a gain. It costs about 10 s and was left alone, because repair_design buffers the
  net after placement.
- With two corners in one session the word clock took the other corner's latency (R3-10). rd_word showed −1.77 ns
  of setup and −3.33 ns of hold in the flow, and repair_timing spent 158 buffers and 737 resizings on it in run
  1. The SDC budgets rd_word on clk_rd wherever more than one corner is loaded.
- OpenSTA took the setup multicycle of 0 on rd_word against the word clock's period, so the launch at the
  clock's rising edge was checked 5 ns early (−5.84 ns on the synthesised netlist). Counted in clk_rd cycles
  (-start) the check is on the falling edge that launches the word.
- word_clk left 1.1 ns behind rd_word at ss_100C_1v60 (hold −0.645 ns in run 2), because the divider register
  also enabled every gearbox. The port now has a register of its own that toggles beside phase (dq_rd_control).
- ABC, aiming at 5000 ps with the typical Liberty, left a five-stage maj3 ripple in the error code (−0.331 ns at
  ss_100C_1v60 in run 2). The target is 2500 ps.
- The first netlist for OpenSTA held fillers and taps, which it read as black boxes with a warning each. They
  are left out of it now.
- The pole regressor's comparison ran as a ripple of five maj3 in one cycle (−0.35 ns on run 4's global-route
  database). It takes a register step for each half now.
- With the platform's 0.2 on every layer the detailed router began with 7,414 violations, 3,840 of them met1
  shorts, while met3 and met4 stayed below 13 % used. Global routing gets half of met1 now.
- The whole run of 7b3bf92 took 153 CPU minutes, 118 of them in detailed routing. Pin access ran twice, 7 CPU
  minutes each, and the router began with 7,092 violations. The cells are padded, the global route step leaves
  pin access to the detailed router, and global routing gets 30 % of met1 and 70 % of met2 (CPU time).
- The detailed router's wires make antenna violations that the global route's check did not see (11 to 25 in
  runs 11 to 14), and ORFS's loop then puts in diodes and routes again with a fresh pin access, about 6 CPU
  minutes a pass. Diodes against ratios 20 % below the kit's in the global route (run 12, 63 diodes) left 12, against 11 without
  them (run 14), though that run took 3.7 minutes more.
- Every rd_word bit missed its window in run 5, because the word registers also fed the marker search and the
  PRBS checker through a buffer. They drive only their ports now, and the search and the checker read a copy.
  Comparing the candidate itself (run 6) put the slip registers, four multiplexer levels and a 16-bit
  comparison in one cycle, so the copy is a register that resets to ones, which Yosys does not merge with the
  port's register.
- dfrtp_4 on the forwarded registers (run 7) launched later than dfrtp_1 on these wires.
- The flow's estimate with the platform's RC left paths that the kit's max RC puts below zero (paddr to prdata
  −0.234 ns in run 7, the error code −0.032 ns in run 8). Setup is repaired with more in hand.

## Not done

- The forwarded pair rd_word and word_clk is balanced by hand (structure, pins, cell sizes) and judged only by
  the bench, one corner a session; the flow's repairs do not see it.
- ORFS's finishing steps (fillers as final, GDS, its own reports) and any DRC or LVS of the routed block. The
  bench's violations are the detailed router's own.
- The crossed corners: only ss_100C_1v60 and ff_n40C_1v95 are timed.
- The flow's CPU time in a whole run: runs 11 to 14 ran alone on two threads, beside other work but not in
  `signoff run`.
