# Logic of a byte

The byte logic (rtl/, top dq_byte) serves eight DQ slices and one strobe. It is synthesisable SystemVerilog for
sky130_fd_sc_hd with two clocks. pclk (100 MHz) carries the APB register block, the sequencer and the ZQ and
offset engines. clk_rd (200 MHz, from the strobe dividers) carries the gearboxes, the read checks, the trim
measurements, the adaptation engine and the PRBS7 checkers. Every code that the logic sets is a static level
into the slices.

| Module | Clock | Contents |
|---|---|---|
| dq_byte | both | top, a reset synchroniser for each clock, gating of the codes during calibration |
| dq_apb_regs | pclk | register block |
| dq_sequencer | pclk | phases, time-outs, flags, the request handshake to clk_rd |
| dq_zq_cal | pclk | ZQ search and bracket check |
| dq_offset_cal | pclk | trim searches, cal_force |
| dq_prbs_gen | pclk | PRBS7 pattern for the host, 16 bits a cycle |
| dq_rd_control | clk_rd | operations on the read clock, lane codes, word clock, trim measurements |
| dq_gearbox | clk_rd | one a lane: 8 bits to an aligned 16-bit word, marker search |
| dq_adapt, dq_vote | clk_rd | one adaptation engine shared by the lanes in turn, with three vote engines |
| dq_prbs_check | clk_rd | one checker shared by the lanes in turn |
| dq_pole_weights_pkg | | pole regressor weights, generated (see Adaptation) |

## Ports

Buses of the lanes are flat, lane l at the lowest bits first (rd_even[4l +: 4], rd_word[16l +: 16], trim[30l +:
30] with ep, em, op, om and err at 6 bits each). Demultiplexer words carry q0 as their earliest bit, and
rd_word carries its earliest bit at bit 0.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| pclk, presetn | in | 1 | | 100 MHz and the active-low reset, asynchronous assertion |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | pclk | APB, no wait states |
| prdata, pready, pslverr | out | 32, 1, 1 | pclk | pready is always 1, pslverr always 0 |
| clk_rd | in | 1 | | 200 MHz read clock |
| rd_even, rd_odd, rd_err | in | 32 each | clk_rd | the even, odd and error demultiplexers of every lane |
| word_clk | out | 1 | clk_rd | 100 MHz, rd_word changes as it falls |
| rd_word | out | 128 | clk_rd | aligned words |
| pattern_word | out | 16 | pclk | PRBS7 for the host, running while CTRL.pattern is set |
| zq_cmp | in | 1 | async | zq_cal comparator, 1 when the replica is stronger than the resistor |
| zq_code | out | 6 | pclk | code of the zq_cal replica |
| zq_en_b | out | 1 | pclk | low while the ZQ search runs, which turns the replica on |
| term_code, term_en_b | out | 6, 1 | pclk | DQ termination code (shared), termination off during offset calibration |
| cal | out | 1 | pclk | attenuator shunt legs open and preamp inputs shorted |
| cal_force | out | 4 | pclk | dfe_select forces, the same slicer in every lane |
| coarse, fine_even, fine_odd | out | 4, 5, 5 | pclk | strobe codes (shared) |
| vref | out | 48 | pclk | VREF of each lane |
| trim | out | 240 | pclk | five trims of each lane |
| h1, err_code, amp, pole | out | 48, 56, 48, 32 | clk_rd | DFE codes of each lane |
| done, stopped | out | 1 each | pclk | sequence ended normally, or stopped by a flag |

The termination code is shared because one ZQ search serves the byte, and the strobe legs take the same code.
VREF is per lane, since every lane has its own ladder, and the trims and DFE codes are per lane. The error slicer
gets one 7-bit code, dLev + 0.6 h1 rounded (dLev − 0.6 h1 for the pattern d(n−1) = 0 while acquiring), because an
h1 code of 2.4 mV is 0.6 of a 4 mV error code. The logic computes it as dLev ± (77 h1 + 64) / 128, which equals
the rounded value for every h1 code.

## Registers

Byte addresses on paddr. Fields not listed read as zero. CONFIG, START and MARKER ignore writes while the sequence
runs. The lane registers at 0x44 and 0x48 (except the error slicer trim) and 0x4C come from the read clock and
read as zero while a request to it is in flight. prdata is a register loaded at the end of the setup phase, so a
read returns the state of that edge.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] start (write 1), [1] ready (write 1, cleared at every phase change), [2] pattern, [14:8] phase enables: zq, read, offset, codes, align, adapt, prbs | enables 0x7F |
| 0x04 | STATUS | [3:0] phase, [4] waiting for ready, [5] busy, [6] done, [7] stopped, [10:8] lane in adaptation or PRBS check, [24:16] flags | |
| 0x08 | TIMEOUT | 4 bits a phase in the order of the enables, time-out 2^(8 + field) + 1 pclk cycles | 4, 6, 6, 6, 4, 6, 4 |
| 0x0C | CONFIG | [7:0] ZQ settle cycles, [11:8] settle words before a read-clock operation, [15:12] blank words after the error threshold changes, [19:16] log2 of the PRBS7 words checked | 16, 8, 6, 10 |
| 0x10 | ZQ | [5:0] termination code found, [13:8] replica code, [23:16] search restarts | 32, 32, 0 |
| 0x14 | STROBE | [3:0] coarse, [12:8] fine_even, [20:16] fine_odd | 0 |
| 0x18, 0x1C | VREF | lanes 0 to 3 and 4 to 7, a byte each, [5:0] of each byte | 32 |
| 0x20 | START | [6:0] dLev, [13:8] h1, [21:16] tail amplitude, [27:24] pole: codes the adaptation starts from | 64, 32, 32, 8 |
| 0x24 | MARKER | [15:0] alignment marker, bit 0 earliest | 0xF50C |
| 0x40 + 16 l | TRIM | [5:0] ep, [13:8] em, [21:16] op, [29:24] om | 32 |
| 0x44 + 16 l | DFE | [5:0] h1, [14:8] dLev, [21:16] amplitude, [27:24] pole | 32, 64, 32, 8 |
| 0x48 + 16 l | LINK | [5:0] error slicer trim, [14:8] error code, [19:16] slip, [20] order, [21] aligned | |
| 0x4C + 16 l | PRBS | [15:0] PRBS7 bit errors, saturating | 0 |

Flags in STATUS[24:16], from bit 16: ZQ time-out, read time-out, no strobe, DQ toggling, offset time-out, codes
time-out, alignment time-out, adaptation time-out, PRBS time-out. They are cleared by the next start.

## Sequence

A write of CTRL.start runs the enabled phases in order. Phases that need the host wait with STATUS.waiting set
until it writes CTRL.ready, and the wait counts against the phase's time-out. An expired time-out sets the phase's
flag, drops any request to the read clock, aborts the ZQ and offset engines and stops the sequence.

| Phase | The host | The logic | Ends | Default time-out |
|---|---|---|---|---|
| ZQ | nothing | 6-step successive approximation and bracket check, restarting on a failed bracket | code found | 4,096 cycles (41 µs) |
| read | runs a continuous all-ones read, then ready | holds the tail amplitude at zero, checks that the read clock answers and that 64 words of every lane are all ones | every sample a one, or flag DQ toggling at once | 16,384 cycles, and no answer from the read clock gives flag no strobe |
| offset | keeps the all-ones read | turns the termination off and cal on, holds h1, the error code and the tail amplitude at zero, trims ep, em, op, om and err in turn on every lane | every trim found | 16,384 cycles |
| codes | writes STROBE and VREF, then ready | nothing | ready | 16,384 cycles |
| align | runs marker reads, then ready | every lane's gearbox searches order and slip | every lane aligned | 4,096 cycles |
| adapt | runs random data, then ready | lane 0 to 7 in turn from the START codes | end of each lane's refinement | 16,384 cycles a lane (262,144 UI) |
| PRBS | runs PRBS7 reads, then ready | lane 0 to 7 in turn, PRBS7 check of 1,024 words | words checked | 4,096 cycles a lane |

The adaptation and PRBS time-outs are counted a lane at a time. The adaptation time-out is 1.87 times the latest
normal exit of the model in its DR-6 run (139,982 UI at tt_025C_1v80, 32 runs, "DR-6 run of the model"). The
first time-out of 131,072 UI lay below that exit once the refinement was added. A time-out acts one cycle after
its count, because the timer is compared in one cycle and acted on in the next.

**ZQ.** The replica (code higher, more legs, lower resistance) sets cmp when it is stronger than the 200 Ω
resistor. The replica is on (zq_en_b low) only while the search runs, and pclk can clock its comparator. From
the MSB each bit is set and cleared again if cmp = 1, with zq_settle cycles before every comparison. The bracket then needs cmp = 0 at the code found and cmp = 1 one code above it. A code of 63 fails the
bracket, as does any other miss, and the search restarts until the ZQ time-out. The termination takes the code
only when the bracket holds.

**Offset.** Each search is a 6-bit successive approximation on all eight lanes at once. A measurement counts
the ones among 256 samples (64 words of the forced phase's demultiplexer, or the error demultiplexer) after
settle words. More than 128 ones means that the trim pushes too far towards outp = 1, so the bit is cleared. The
search ends at the highest code below the flip, so the code above is measured too and the one whose count lies
nearer 128 is kept. The data slicers are forced through cal_force (ep, em, op, om), and the error slicer is
trimmed at error code zero without a force. After each measurement one datapath visits the eight lanes in turn,
a lane a pclk cycle, and writes each lane's next code into its working register and the slicer's trim.

**Codes.** The host writes STROBE and VREF, and the logic passes them to the slices as written. The strobe
codes hold only near the die temperature at which they were chosen, because nothing in the slice or the logic
follows the strobe path's delay, which grows with temperature while the data path's hardly moves. Codes chosen at
−40 °C fail at 125 °C at the slow corner. After the die temperature has moved, the host chooses and writes them
again and runs the alignment phase again.

**Alignment.** The dividers may start in either phase, each lane's even and odd words may pair in either order,
and the word clock adds its own phase, so the logic tries both interleaving orders and all 16 slips of a 32-bit
window. Each candidate is compared on the registered word, and after a change of candidate the next word (two
words after a change of order) is passed over, because it was taken with the old one. A candidate that holds the
marker in four words running is kept. The marker
0xF50C (bit 0 earliest) differs in at least four bits from every rotation of itself and from every rotation of
its pair-swapped form, so no other order or slip can hold it in an error-free stream.

**Adaptation.** The engine runs the rules of the model's adapt() (Bit-by-bit lane model, section Adaptation) on
one lane at a time, in three phases. Votes are taken only on the error samples whose pattern matches the error
threshold in use, four samples a word at most.

| Phase | Pattern d(n), d(n−1) | Votes | Steps and blocks | Ends |
|---|---|---|---|---|
| acquisition | (1, 1) and (1, 0), changing every 16 words | dLev e(n), h1 e(n) d(n−1) | steps of 8 (dLev) and 4 (h1) halving on each reversal, then blocks of 16 doubling on each reversal to 64 | at a pattern change when both step by one and each has stood still for two blocks or reversed twice at 64, at the latest after 2,048 words (16,384 UI) |
| tail | (1, 1) | dLev e(n), amplitude e(n) d(n−2), pole e(n) sign(g(n−1)) | one code a step, blocks of 16 doubling to 512 on each reversal, and for the amplitude and the pole also on each block inside the dead zone | when neither the amplitude nor the pole has moved for 3 × 512 votes, at the latest after 16,384 words (131,072 UI) |
| refinement | (1, 0) first, then changing every 16 words | dLev e(n), h1 e(n) d(n−1), amplitude and pole held | one code a step, blocks of 64 | at a pattern change when each has stood still for two blocks or reversed twice, at the latest after 2,048 words |

After the refinement every code holds and the lane's adaptation is done. A code moves when its block's sum reaches
9, 12, 17, 23, 33 or 46 votes for blocks of 16 to 512 (the first whole number above 2√N). The pole votes zero when
g(n−1) is zero and while the amplitude is below 2 codes. It freezes after two reversals at 512 votes, or after two
blocks in a row inside the dead zone at 512 votes, and at the end of the tail at the latest. The refinement is
there because h1 is acquired under the mid-code tail, and the still blocks and the amplitude floor are there
because a small tail leaves the pole with almost no gradient.

The logic differs from the model where hardware needs it:

- The first blank_words words after a change of the error threshold are not voted on, because words sampled at
  the old threshold are still arriving. The default is six words, where the model passes over three (see Problems
  met). With the slice's latency the first voted samples were taken about 10.6 ns after the new code reached the
  DACs, which is 2.5 of the slowest DAC's time constants (4.2 ns, the h1 DAC at ss_125C_1v71).
- g(n−1) is the tail estimate filtered by the realised tail of the current pole code, and only its sign is used.
  The logic holds it as sum W_m d(n−3−m) over 24 taps with 3-bit weights per pole code, the model's own
  pole_weights() of the realised tail of the tt_025C_1v80 characterisation (dq_pole_weights_pkg, written by
  scripts/write_logic_case.py --weights). The weights come from one corner and serve every corner, while the model
  uses those of its own corner.
- Votes reach the vote engines two cycles after their word, and the pole's votes four cycles after, behind the
  regressor's pipeline. An engine registers a word's votes as they come and then takes three register steps (dead
  zone, decision, code), so a code moves five cycles after the word that closed its block. The error code follows
  dLev two cycles late and h1 four cycles late, and the codes reach the slices a cycle after the engine's. The
  threshold changes in the cycle the pattern does, so the blank words keep their margin.
- The end of a chunk is judged seven cycles after its last word, once that word's votes have reached the codes and
  before any vote of the next chunk can have. The pattern has changed by then, and it is set back when the phase
  ends.
- A tail that has been quiet for 3 × 512 votes stops voting and waits eight cycles for the votes of its last words
  to reach the codes. If one of them moves the amplitude or the pole, the tail goes on and its quiet count starts
  again. The model has no such wait because its votes reach the codes at once.
- The tail's limit counts clk_rd cycles (one a word) in TAIL and CHECK from the start of TAIL, in seven low bits
  and a high part that takes their carry a cycle later, like the quiet count. When its top bit is set, 16,386
  cycles after TAIL began, TAIL goes on to CHECK as if quiet, and CHECK goes on to REFINE after its eight cycles
  even if a code moved in them. The limit is there because an amplitude whose best value lies midway between two
  codes can move in most blocks of 512 votes and never go quiet (Training that never ends in one termination
  sweep case). No status bit tells a tail that ended on the limit from a quiet one.
- The pole's amplitude floor is taken from the amplitude engine's code a few cycles late.
- A block's sum is kept as the tally 2 ups + zeros, against bounds N ± dead zone, and the counts take their carries
  a cycle late, so no long carry chain runs in one cycle. tests/logic/vote_cases.py holds the engine to the
  model's Vote move for move: the acquisition, tail and refinement settings, four votes in every word, blocks that
  grow inside the dead zone, and every output of the engine after each word.
- One vote engine serves h1 while acquiring, the tail amplitude after it and h1 again in the refinement, because
  no two of these adapt at once. The code it does not serve waits in a register.

**PRBS7.** One checker serves the lanes in turn. It locks on a received word (its last seven bits), then compares
2^10 words with its own continuation of x^7 + x^6 + 1 and counts the differing bits, saturating at 65,535. The
count is kept in the lane's PRBS register.

## Crossings

| Signal | From, to | Kind | Held in |
|---|---|---|---|
| request | pclk to clk_rd | two-flop synchroniser, four-phase handshake | dq_rd_control |
| acknowledge | clk_rd to pclk | two-flop synchroniser | dq_sequencer |
| operation, argument | pclk to clk_rd | held from before request rises until acknowledge is seen | dq_sequencer |
| settings and START codes | pclk to clk_rd | written only while the sequence is idle, read after request | dq_apb_regs |
| results, DFE codes, link state, PRBS errors | clk_rd to pclk | change only between request and acknowledge, read as zero while a request is in flight, taken into prdata at one edge | dq_apb_regs |
| zq_cmp | zq_cal to pclk | two-flop synchroniser, read zq_settle cycles after a code change | dq_zq_cal |
| presetn | to pclk and to clk_rd | a reset synchroniser for each, asynchronous assertion | dq_byte |
| codes to the slices | both clocks | static levels that no flop here samples again, so cal may gate read-clock codes | dq_byte |

The constraints (rtl/dq_byte.sdc) bound every path between the clocks by the receiving clock's period (5 ns into
clk_rd, 10 ns into pclk) with set_max_delay -ignore_clock_latency and leave hold unchecked there, and bound presetn
and zq_cmp, which meet only synchronisers, by 5 ns. Ports take 20 % of their clock's period outside the block, a
buf_4 driver and 10 fF. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold, and derates are 5 % early and
late.

## Bench

The bench (tests/logic/) is cocotb 2.1 on Verilator 5.046 around tb_byte, with a Python plant
(model/plant.py) stepped on every clk_rd cycle. The plant holds a stated model written by
scripts/write_logic_case.py: slicer input samples of each pattern at the strobe and VREF codes, the realised tail
table, the threshold steps and the termination table. It turns the logic's codes into what the slices return:

- the ZQ comparator from the termination table (the replica at four times the termination's resistance),
  answering two pclk cycles after a code or enable change, and 0 while the replica is off,
- during offset calibration, slicer decisions from the planted offsets, the trim step of 1.5 mV, h1, the error
  code, the tail with its codes, and 11 mV more when the termination is left on (the DR-2 case),
- in mission, the speculative DFE with the realised tail at the logic's amplitude and pole, each slicer's offset
  less its trim, and the error slicer at its code, with 1 mV rms noise,
- the threshold DACs moving first-order to each new h1 and error code with the case's time constants
  (threshold_tau_s), a word's samples taken 1 to 8 UI after the codes that the plant read for it,
- dfe_select's forced and speculative selection, the start positions (divider phase, gearbox phase, which phase
  leads each pair) and a latency of two words, which with the sample times puts each error sample 10.6 to
  14.4 ns before the logic captures it, as the transistor lane's demultiplexer words do (10.5 to 14.3 ns, lane
  bench at ss_125C_1v71, summing node extracted),
- a list of misuses (termination off outside calibration, both branches of a phase forced), which must stay
  empty.

The host in the bench polls STATUS, sets the DRAM's pattern for each waiting phase (all ones, marker, PRBS15,
PRBS7), writes the model's strobe and VREF codes and sets ready.

Every case runs in one simulation of one Verilator build. tb_byte also brings out a dq_vote of its own, which
the vote cases drive while the byte's read clock rests. The build runs on one core with every compiler flag set
in tests/logic/run_logic.py, and it puts the design through the compiler as one file, optimised at -O1, with the
Verilator runtime at -O0. The reset test stays on Icarus, because Verilator holds no unknown values.

The plant starts 1 ns before the fourth pclk edge after reset, not on that edge. clk_rd falls with every pclk
edge, and a coroutine woken by the pclk edge still saw that clk_rd edge in Icarus but not in Verilator, so the
plant started a read-clock cycle later there. That gave other noise and an 8-bit shift of every slip, and
tail_limit failed with no lane on its limit. With the start moved, Verilator gives the same phase changes, codes,
trims, slips and tail-limit events as Icarus gave before, line for line in the cases' log.

Two stated models are used, both written by scripts/write_logic_case.py from one characterisation at
tt_025C_1v80 (`signoff sim signoff/lane.toml model --corner tt_025C_1v80 --out build/logic/model_tt`, schematic
cells with estimated wire loads, the cells and model of the tree at 793a4e4 with uncommitted changes). The writer
builds the lane with the model in the tree and runs its adapt() for 32 PRBS15 seeds over the four start phases.

- tests/cases/logic_model_tt.json: the characterised lane at the model's strobe and VREF codes (coarse 8, fine 8
  and 11, VREF 34) and termination code 27. Over 32 seeds the model adapts to dLev 40, h1 13 or 14, amplitude 9
  or 10 and pole 7 or 8 (h1 14), and ends normally between 35,786 and 84,778 UI (cases written again with the
  coarse amplitude steps of the tail phase).
- tests/cases/logic_planted_tail.json: a synthetic lane (h0 300 mV, h1 50 mV) with the realised tail planted at
  amplitude 30 and pole 10. Over 32 seeds the model adapts to amplitude 29 or 30, pole 10 or 11, h1 20 or 21 and
  dLev 75, and ends between 22,014 and 52,626 UI.
- tests/cases/logic_tail_limit.json, written by tests/logic/write_tail_limit_case.py: the termination sweep's lane
  with 40 ohm and the 6 mm stub on the tt_025C_1v80 characterisation of the whole run of b38c6e9 (summing node
  extracted), at the sweep's strobe and VREF codes (coarse 8, fine 22 and 25, VREF 45). Its tail amplitude lies
  midway between codes 4 and 5. Over 32 seeds the model with the tail limit ends 15 tails on the limit and every
  run normally, between 67,236 and 148,370 UI, with dLev 37 or 38, h1 10 to 12, amplitude 4 or 5 and pole 11
  to 13.

A code is held to be reached when it lies within one code of the span of the model's 32 seeds.

The three cases carry the threshold DACs' time constants of the present cells at tt_025C_1v80 (err 2.92 ns up and
2.76 ns down, h1 3.15 and 3.04 ns), which `python scripts/write_logic_case.py --amend CASE ...` puts in from the
settling decks run in plain ngspice at the case's corner, leaving the rest of each case as it was. The model's
adaptation runs in the cases took their thresholds at once.

The writer takes no more than the saved characterisation.json, so the lane bench can write a case at every corner
from its own model run with `python scripts/write_logic_case.py --data CHARACTERISATION.json --corner CORNER --out
FILE` (add `--run` to record the run that saved the file, `--jobs` for the runs side by side, 4 by default). Its
32 adaptation runs take about 110 CPU seconds for the characterised lane. `--seeds N` runs seeds 1 to N in
their place, and `--seeds 0` writes a case whose codes cannot be held to the model's spread (codes_dfe fails
on it), which is enough for the full sequence alone.

The lane bench writes its case with `--seeds 0` and then runs `python tests/logic/run_logic.py --model FILE
--codes` with SIGNOFF_DIR set to a folder of its own run, which runs the whole sequence alone and prints the
codes of every lane. In that run the plant's
slicers carry no planted offset, because the schematic lane has no mismatch, so lane 0's trims are those of the
corner's own lane. The bench takes lane 0's termination, trims, h1, error code, amplitude and pole, and stops on
a non-zero exit, a stdout line that is not `name = integer`, a missing code or failures above zero.

### Results

`.venv/bin/python tests/logic/run_logic.py` (RTL, Icarus 13 and cocotb 2.1 around the stated model of
tests/cases/logic_model_tt.json, run in build/logic/bench): 22 cases, 0 failures, 4 minutes 28 s of wall time and
267 CPU seconds on the shared machine, with the tail phase's coarse amplitude steps and both cases written again
for them. The figures of the table come from that run, except where a row says they come from the run before
those steps (build/logic/h12/bench2, 21 cases, 0 failures, 3 minutes 38 s). Bench `logic` prints the cases as
logic.failures and logic.cases.

The tail limit run (the same command with SIGNOFF_DIR=build/tail_limit/bench2, RTL with the tail limit and the
gearbox of 9f51396) gave 23 cases and 0 failures in 5 minutes 23 s of wall time. Its only new figures are those
of the tail_limit row.

On Verilator, `signoff sim signoff/lane.toml logic -j 1` at 99ff495 gave 23 cases and 0 failures in 1 minute 41 s
of wall time and 101 CPU s (build 25 s), with the machine's load average at 8 to 9 on eight cores. The same
command at 213e358, on Icarus, had taken 5 minutes 43 s and 339 CPU s. The figures of the table did not move,
because every phase change, code, trim, slip and tail-limit event in the cases' log is the same as on Icarus
("Logic bench time", the attempt record).

| Case | What it checks | Result |
|---|---|---|
| full_sequence | every phase from reset, random start positions, offsets of ±20 mV on every slicer | done, no flag, no misuse, 368 µs simulated |
| codes_termination | ZQ code within one of the model's (27) | 26 |
| codes_trims | all 40 trims within one code of the planted offsets | met |
| codes_dfe | h1, dLev, amplitude and pole of every lane in the model's span ±1, error code from dLev and h1 | h1 14, dLev 40, amplitude 9, pole 6 to 8, error code 48 |
| adaptation_exit | no adaptation time-out (DR-6) | no time-out; the exit times were not read in this run (42,240 to 60,192 UI after the request in the run before the coarse steps) |
| prbs_error_free | PRBS7 checked on every lane after adaptation (DR-6) | 0 errors in 16,384 bits a lane |
| planted_tail | adaptation off the pole's rails, PRBS7 after it | passed; in the run before the coarse steps amplitude 30, pole 10, h1 20 or 21, dLev 75, 0 PRBS7 errors, lanes end after 14.6 to 19.8 µs |
| tail_limit | the 40 ohm, 6 mm sweep lane: at least one tail ends on its limit, no time-out, codes in the model's span ±1, PRBS7 after it | passed in the tail limit run; lanes 0 and 4 reached the limit, their adaptations took about 90.5 and 91.1 µs (144,700 and 145,700 UI, 56 % of the time-out), the others 34 to 73 µs; h1 10 to 12, dLev 37 or 38, amplitude 4 or 5, pole 10 to 12, 0 PRBS7 errors |
| zq_resistor_too_low | 100 Ω ZQ resistor | ZQ time-out flag alone, search restarted, no later phase |
| zq_resistor_too_high | 400 Ω ZQ resistor | the same |
| offset_planted_pair | DR-3: ±30 mV in the even pair of every lane, random state of the speculative loop | ep and em at 12 and 52, every other trim within one |
| align_positions_0_to_7 | second review, case 2: one start position a lane | every lane aligned, four words equal to the marker, order 0 |
| align_positions_8_to_15 | the other eight positions | the same, order 1 |
| read_without_strobe | second review, case 3: ready given, no read clock | flag no strobe alone, offset never entered |
| read_with_toggling_dq | second review, case 3: ready given, DQ carrying PRBS7 | flag DQ toggling alone, cal never asserted |
| vote_acquisition_rules | dq_vote against the model's Vote, halving steps (on a reversal or a still block) and blocks to 64, 12,000 votes | identical moves and final state |
| vote_tail_rules | the same with steps of one, blocks to 512 and zero votes | identical |
| vote_full_words | the acquisition rules with four votes in every word | identical |
| vote_amplitude_rules | the tail amplitude's rules, steps from 4 halving on a reversal or a still block, blocks to 512 on reversals only, 12,000 votes | identical, with two halvings on still blocks |
| vote_tail_grow | the pole's rules, blocks that also grow inside the dead zone, 40,000 votes | identical, with at least five blocks grown inside the zone and two still blocks in a row at 512 |
| vote_refine_rules | the refinement's rules, blocks of 64 from the start, four votes in every word | identical |
| vote_state_by_word | the grown tail rules with idle cycles after each word, 24,000 votes | step, block, still count, reversals and still blocks at 512 equal to the model's after every word |
| reset test | tb_reset in plain Icarus: every output after reset, with and without clk_rd | 92 checks, 0 unknown |

The logic now lands inside the model's own spread on every lane of both cases, where the first logic's h1 and
dLev spread over several codes. The refinement narrowed the spread of the model and of the logic alike.
The model ends its 32 runs of the characterised lane after 35,786 to 84,778 UI, against the time-out of 262,144
UI; the logic's eight lanes ended after 42,240 to 60,192 UI in the run before the coarse steps.

`run_logic.py --codes` runs the full sequence alone and prints the codes (build/logic/h12/codes2): failures = 0 and the same codes as above, in 1 minute 34 s of wall
time and 94 CPU seconds on Icarus, and 43 CPU s on Verilator with its build. With the case writer, the lane
bench's logic run took 71 to 74 CPU s on the tt_025C_1v80 schematic characterisation. On a copy in build/ whose engine ends each lane as its refinement starts, the same run
gave h1 12 to 23 and dLev 34 to 41, four lanes outside the model's span, which codes_dfe fails.

tests/logic/test_plant.py (24 pytest cases) holds the plant, the result readers and the Verilator build to known answers, and
tests/logic/test_sta_report.py (7 cases) holds the reader of the timing report to a known answer, distinct values
for every figure, and a missing, garbled or empty report, each of which fails.

Before the new rules, the cases were also run against deliberately broken copies of the RTL in build/ (not
committed): a trim bit cleared on the wrong count, h1 left on during calibration, the termination left on during
calibration, a gearbox that never tries the second order, a read check blind to single zeros and an amplitude
vote of the wrong sign each made their case fail. A ZQ search that accepts code 63 still ended in the time-out,
because the bracket's code + 1 wraps to 0. These were not run again on the present logic.

### Planted fault

tests/faults/logic_zq_polarity.patch is a deliberate test bug, a [[fault]] of signoff/lane.toml with fails =
"spec:logic_bench": the ZQ search reads the comparator with the wrong polarity, so it keeps a bit when the replica
is the stronger. The search ends away from the resistor's code, the bracket check fails on every pass and the
sequence stops at the ZQ time-out. The patch applies with `patch -p1 --dry-run` to the present tree, and on a
patched copy in build/logic/h12/fault2 the whole bench (`run_logic.py`) gave failures = 6 (full_sequence,
codes_termination, codes_trims, codes_dfe, adaptation_exit, prbs_error_free). On Verilator, a patched copy of
99ff495 gave the same six failures under `signoff sim signoff/lane.toml logic`, and the clean tree 0.

### Size

| Synthesis | First logic (commit 72c5e29) | Before the new adaptation rules | Present |
|---|---|---|---|
| `make logic-synth`, without the platform's lpflow cells | 19,547 cells | 12,880 cells, 2,631 flops, 129,842 µm² | 12,851 cells, 2,623 flops, 129,359 µm² |
| `make logic-synth` as first written (lpflow cells allowed) | 19,002 cells, 2,496 flops | | |
| the stock flow's own synthesis (ORFS `make synth`, sky130hd, run once in build/; present: bench flow, attempt 2 of the flow's CPU record) | 18,625 cells | 11,654 cells | 13,828 cells, 140,975 µm² |

The refinement, the still-block growth, the pole's floor and freeze and the new regressor weights added about 190
cells, and counting votes while an engine is frozen (see Timing) took about 220 away.

| Module (hierarchy kept, otherwise as `make logic-synth`) | First | Before the new adaptation rules | Present |
|---|---|---|---|
| dq_adapt with its vote engines | 5,460 | 4,287 | 4,338 (three dq_vote 1,876) |
| dq_offset_cal | 3,760 | 1,497 | 1,497 |
| dq_prbs_check (eight, then one) | 2,880 | 441 | 441 |
| dq_rd_control | 2,814 | 1,843 | 1,837 |
| dq_gearbox (eight) | 2,157 | 1,897 | 2,512 |
| dq_apb_regs | 1,234 | 1,267 | 1,267 |
| the rest | 845 | 850 | 797 |

The present column keeps the hierarchy with read_slang's --keep-hierarchy and synth without -flatten (12,729 cells
in all, against 12,851 flattened). The adaptation engine already serves the eight lanes in turn and keeps each
lane's codes in registers, so the flow's time was cut in the layout rather than in the logic (OpenROAD flow of
the byte logic, CPU time).

What brought the count down:

- the trim search writes by slicer from a working code per lane, and one datapath visits the lanes after each
  measurement, in place of a decoded bit index into all 240 trim bits,
- one PRBS7 checker visits the lanes in turn, with each lane's count kept in its PRBS register,
- one vote engine serves h1 and then the tail amplitude, and the block sums became tallies with split counters,
- each lane's error code is a register filled from one shared calculation, in place of nine,
- the gearbox orders its pairs as it registers them, and its slip is a shifter of narrowing stages,
- the trim measurement counts the four samples of its slicer, not eight masked bits.

The aim of about 8,000 cells was not reached. The regressor of the pole vote (four 24-tap sums of 3-bit weights a
cycle, about 1,700 cells with its pipeline), the 240 trim and 240 DFE code registers with their write enables, the
eight gearboxes and the register block's lane readout are most of what is left, and none of them can go without
losing a function or a register.

### Timing

`make logic-synth logic-sta` (tests/logic/sta_report.py running rtl/sta.tcl in OpenROAD): the synthesised netlist is
placed globally at 40 % utilisation, wires are estimated from the placement with the platform's layer RC,
repair_design buffers the wide fans, and then repair_timing sizes and buffers for setup with 1 ns of margin asked
for, as the stock flow does after placement. Both stages are reported, with every setup, recovery, hold and removal
check ending at a clock's registers or outputs, under rtl/dq_byte.sdc. It is a pre-layout estimate from the
synthesised netlist, with ideal clocks, and no layout figure.

| Stage | Corner | clk_rd setup | clk_rd hold | pclk setup | pclk hold |
|---|---|---|---|---|---|
| placed, wide fans buffered | ss_100C_1v60 | −2.135 ns | 0.293 ns | 0.263 ns | 0.354 ns |
| placed, wide fans buffered | ff_n40C_1v95 | 2.360 ns | 0.140 ns | 4.847 ns | 0.132 ns |
| after repair_timing | ss_100C_1v60 | −0.030 ns | 0.293 ns | 0.263 ns | 0.355 ns |
| after repair_timing | ff_n40C_1v95 | 2.414 ns | 0.140 ns | 4.847 ns | 0.132 ns |

These are from `make logic-sta` on the present RTL (12,851 cells synthesised, 13,469 after repair, about two
minutes for synthesis and OpenROAD). The same run gave for clk_rd at ss_100C_1v60 after repair_timing:

| RTL | clk_rd setup | Cells |
|---|---|---|
| before the new adaptation rules | −0.097 ns | 12,880 |
| new rules, old regressor weights | −0.061 ns | 13,010 |
| new rules, new weights | −0.097 ns | 13,067 |
| new rules, new weights, votes counted while an engine is frozen (present) | −0.030 ns | 12,851 |

The first logic gave −8.967 ns (clk_rd) and −11.734 ns (pclk, a read-clock result through the register block's
read multiplexer to prdata) at ss_100C_1v60, placed and before repair_timing, under the first version of the
constraints (5 ns on every crossing, presetn timed as a pclk input), with a removal miss of −0.234 ns on presetn.

The aim of +1 ns of setup slack was not reached for clk_rd. With the new weights the three worst paths (−0.097,
−0.056 and +0.036 ns) ran from the register that freezes every engine through the pole engine's hold logic into
the tally of the word's votes. The engines now count votes also while frozen, which changes none of their outputs
because a frozen engine makes no decision, and the worst path is dLev's code step (code ± step with its clip) at
−0.030 ns, then −0.008 ns from the step register. In sky130_fd_sc_hd at ss_100C_1v60 a maj3 stage takes about
0.9 ns and a flop's clock to output 0.8 to 1.2 ns, so a clk_rd stage holds six to eight gates. Before the new
rules the limits were:

- the pole regressor's stages (six-tap counts, their sum, the weighted sum), at −0.10 to +0.07 ns,
- the recovery checks of the read-clock reset, whose net reaches about 1,900 flops, at about +0.08 ns,
- the vote engines' first step (a word's tally into the block's) and their code step, at +0.06 to +0.3 ns,
- the lane selection into the adaptation engine, at about +0.01 ns.

Hold is met at both corners with ideal clocks. The stock flow's synthesis maps adders to the kit's full adders.
With that mapping added to our synthesis, an earlier version of the present logic gave −1.83 ns for clk_rd after
repair_timing against −0.41 ns without it (build/, once, with repair_timing asked for no margin then), so the flow
may need that mapping left out (ADDER_MAP_FILE) to close.

## Problems met

- The sequencer took the ready bit left from the phase before, because the register block clears it a cycle
  after the phase changes. Alignment then ran on the all-ones read and timed out. Ready is now ignored while its
  clear is under way.
- The lane registers were decoded from paddr[6:4], so lane l read lane l + 4. They are decoded from the offset to
  0x40.
- At its start codes the tail of a long run of ones (217 mV at amplitude 32, pole 8) outweighed the all-ones
  level (232 mV) less h1, so the read check saw zeros and flagged DQ toggling. The tail amplitude is held at zero
  during the read check as well as during offset calibration.
- With three blank words, one word a chunk was still voted under the previous error threshold (the plant's
  latency and the logic's input registers make four), and two lanes ended at h1 27, outside the model's span. The
  default is six words, which leaves two words of margin for the slice's own latency.
- Icarus 13 counts the ones of an expression wrongly ($countones(a ^ b) in a clocked or combinational block gave
  the count of a alone, or an unrelated value). Every count now takes a signal of its own. Yosys is not affected.
- The first vote module made a reversal's move with the old step rather than the halved one. The vote cases
  against the model's Vote found it; the full sequence had passed with it.
- The first offset search ended at the highest code below the flip, and one trim of 40 lay 1.04 codes from its
  offset. The search now compares the two codes around the flip.
- The first bench took 2.3 ms of wall time per read-clock cycle. Loops over weights and bit-by-bit numpy in the
  plant were replaced by bit planes and per-bit vectors over the lanes, which gave about 0.75 ms.
- The case file first held the raw characterisation and rebuilt the lane with model/lane_codes.py. The model's
  characterisation data changed under way (a pad admittance table became required), so the case holds the
  plant's samples and tables instead, and only the writer depends on the model.
- The first logic timed at −9.0 ns on clk_rd at ss_100C_1v60 (quick placement, before repair_timing). A maj3 stage
  takes about 0.9 ns there, and the block sums, the regressor counts, the PRBS error count, the error code and the
  trim measurement each ran a ripple carry of 8 to 12 bits in one cycle. Counts now take their carries a cycle
  late, the regressor and the error code have register steps of their own, and the register block reads the
  read-clock results into a registered prdata.
- The first vote engine took a block's growth into the block under way a cycle too late when a block ended in the
  fourth word after the last one, which only four votes in every word can do. The new case vote_full_words found
  it; the engine now sets the block size in its decision step, two cycles before that word can close a block.
- The pole stayed between 3 and 7 on lane 7 in three of four full sequences after the regressor's counts moved
  into a clocked block. Icarus 13 counts the ones of an element of a multidimensional array wrongly there too,
  which the hardware does not. Every count is now made in a combinational block into a signal of its own.
- After a lane's adaptation the engine's h1 and amplitude outputs took each other's codes while it still held
  them for the lane's registers, because one vote engine serves both, and every lane kept amplitude 32. A register
  now says which of the two the engine holds, set when the tail starts and cleared at the next load.
- The offset engine walks the lanes after the sequencer has seen the acknowledge, and the trim measurement first
  cleared its counts whenever the read clock's side was idle, so every trim ran to 63. The counts are cleared
  when a request starts.
- The first constraints timed presetn into the flops' reset pins as a pclk input, with a removal miss of
  −0.234 ns at ss_100C_1v60. Each clock now has its own reset synchroniser, and presetn meets only their reset
  pins, bounded as an asynchronous input.
- With the refinement added, the model's latest normal exit at tt_025C_1v80 rose to 139,982 UI in its DR-6 run,
  above the adaptation time-out of 8,192 pclk cycles (131,072 UI). The default field is now 6, 16,384 cycles.
- The stated model of the first logic could no longer be read by the model's builder, because its
  characterisation has no pad admittance table. The lane was characterised again at tt_025C_1v80 on the present
  cells and both cases were written again.
- The realised tail of the present cells differs from the one the regressor weights came from (pole 8 weights
  1 3 5 6 7 7 7 7 6 6 5 5 4 4 3 3 3 2 2 2 2 1 1 1 then, 5 6 7 6 5 4 4 3 2 2 1 1 1 now), so the logic's pole votes
  no longer matched the model's at tt. The package was written again from the new characterisation.
- The case writer recorded every characterisation as its own plain-ngspice run, also for one saved by `signoff
  sim`. It now records the file and, with --run, the run that saved it.
- With the new weights the freeze of every engine gated the votes at the head of the slowest clk_rd path
  (−0.097 ns at ss_100C_1v60). The engines now count votes while frozen and hold only their decisions, which
  gives −0.030 ns with the same outputs (the bench's codes and phase times are unchanged).

## Not done

- Timing closure in the routed layout. The timing above is a pre-layout estimate (−0.030 ns on clk_rd at
  ss_100C_1v60), short of the aim of +1 ns, and the routed figures are in the flow note (OpenROAD flow of the
  byte logic, Results).
- The aim of about 8,000 cells: the present logic has 12,851.
- The bench's time of under two minutes that the review asked for: it takes about 4 minutes on the shared machine.
- A stated model in tests/cases/ at a corner other than tt_025C_1v80. The lane bench writes one at every corner
  from its own characterisation and runs the RTL around it.
- The stated models and rtl/dq_pole_weights_pkg.sv come from a tt characterisation made while the summing node was
  still changing (degeneration MIM 22 um, pole MIM 14.2 um), not from the cells that landed. Written again from
  the whole run's tt characterisation, the bench passed (21 cases, 0 failures), the planted fault still gave 6
  failures and `make logic-sta` gave −0.008 ns, but the lane's codes moved at ss_125C_1v71 and ff_n40C_1v89, and
  at ss_125C_1v71 the lane deck then settled in a false operating point (design notes, Model and lane bench).
  They were left as they were.
- The broken copies of the first logic (wrong trim count, h1 or termination left on during calibration, gearbox
  order, read check, amplitude sign) were not run again on the present logic.
- The adaptation's blank words against a code change in one transistor run: the DACs' settling and the slice's
  latency from sample to demultiplexer word were run apart (the settling decks, and the lane bench at
  ss_125C_1v71).
- The interface timing between each lane's own 200 MHz demultiplexer clock and clk_rd: the bench samples the
  words on clk_rd only.
