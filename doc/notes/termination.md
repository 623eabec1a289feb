# Termination and ZQ calibration

## Design

The termination (described under Design in the front-end note) is seven PMOS-switched res_high_po legs from vddq
to the pad: an always-on base leg worth 36 LSB legs and six binary legs. Its code comes from the logic's ZQ
search, which compares a replica of the termination against the board's 200 ohm ±1 % resistor on the ZQ pin.
The search and the replica are what this note covers. The termination itself was kept as it was, because the
replica tracks it to within 0.2 % over every code at every corner. We added a 15 fF estimated wire load for
its leg bus and strap to the pad, and mult beside m on its parallel resistor groups so that a mismatch run
draws each group as the average of its units. Neither changes a DC figure.

**Replica.** zq_cal holds a quarter-scale copy of the termination from vddq to the zq pin. Every termination
unit resistor (w=1.41, l=1.24) becomes four of the same units in series, so heads and bodies scale alike and
the replica is 200 ohm at the code where the termination is 50 ohm. The switches are a quarter of the
termination's, with the same 4.1 um fingers from bit 2 up. Bits 0 and 1 cannot keep that finger and use one
narrow finger (1.025 and 2.05 um). Those two legs carry under 5 % of the conductance near the 50 ohm code.
Inverters from vddq drive the switch gates to the same levels as the termination's NAND gates, and the base
leg's gate is tied to vss. With the board resistor to vss, the zq pin sits at VDDQ/2 when the replica is 200
ohm, so the replica is judged with the same voltage across it as the termination has at a pad level of 0.5
VDDQ.

**Reference and sense.** VDDQ/2 comes from two strings of four wide res_high_po units (w=8.1, l=30.8, about
1.29 kohm each) with a 0.5 pF MIM on the tap. The comparator's other input is taken from the zq pin through
two strings of the same four units in parallel, with the same MIM, so both inputs see the same resistor
network. The strings carry no DC current on the sense side, so the sense node equals the pin.

**Comparator.** An NMOS-input StrongARM (input pair 8/2 um, latch pairs 4/1 um) evaluates on the rising edge
of clk. Equal inverters take its two outputs to a NOR SR latch, and two inverters drive cmp. cmp is 1 when the
zq pin is above VDDQ/2, that is when the replica at that code is stronger than the resistor, and it holds until
the next rising edge.

**Search.** The logic sets the code bits one at a time from the MSB and clears a bit when cmp is 1. That ends at
the largest code whose replica is at least 200 ohm. It then compares at that code (cmp must be 0) and at the
code above (cmp must be 1). A found code of 63 means the resistor is out of range. The search truncates rather
than rounds, so the termination lands 0 to one step (1.4 to 1.8 %) above its target.

| Port | Direction | Function |
|---|---|---|
| zq | analog | ZQ pad, the board's 200 ohm ±1 % to vss |
| vddq | supply | replica legs and their gate drivers, reference divider |
| vdd | supply | comparator |
| vss | supply | |
| en_b | in | low enables the replica (CMOS, vddq levels), high switches every leg off |
| clk | in | comparator clock, decides on the rising edge (CMOS, 100 MHz in the bench) |
| code0 .. code5 | in | termination code, LSB first, a bit high turns its leg on |
| cmp | out | 1 when zq is above VDDQ/2, held until the next rising edge of clk |

Timing that the logic must keep:

- A new code must be at the pins at least 28 ns before the rising edge whose decision is used. That is the third
  edge of a 100 MHz clk. In the mismatch run at ss_n40C_1v71, decisions taken 18 ns after the code moved
  differed from the 28 ns ones in 2 of 160 comparisons. The logic's default wait of 16 pclk cycles is well
  above this.
- cmp moves about 2.3 ns after the rising edge at the pin (ss_n40C_1v71, 20 mV at the input, plain ngspice run on
  signoff's netlist), so a free-running pclk can clock the comparator and the two-flop synchroniser samples cmp
  well away from its edges.

Sizes that matter:

| Device | Size | Reason |
|---|---|---|
| replica switches | 36.9/0.15 (nf 9) base, 1.025 to 32.8 um for bits 0 to 5 | a quarter of each termination switch |
| replica legs | 120 units w=1.41, l=1.24 | four in series for each termination unit |
| comparator input pair | nfet_01v8 8/2, nf 2 | 16 um² for about 1.2 mV rms between the pair |
| latch pairs | 4/1, nf 2 | the latch's share of the offset, which 2/0.5 made as large as the input pair's |
| reference and sense units | res_high_po 8.1/30.8 | wide, because the heads dominate the mismatch of narrow units |
| MIM on each input | 15 x 15 um, about 0.5 pF | keeps the StrongARM's kickback to tens of mV, settles in under 28 ns |

The replica draws VDDQ/400 (4.3 to 4.7 mA) while it is enabled. en_b gates every leg, the base leg too, through
the same NAND gates as the termination's, so the logic enables it only during ZQ calibration. The reference draws about 0.17 mA and the comparator about 28 uA at 100 MHz (ss_n40C_1v71, plain
ngspice run).

## Benches

Bench termination (a command bench, benches/blocks/termination.py, with the cells it uses listed) runs two
ngspice decks at each corner:

1. The ZQ search, on zq_cal with the zq pin's pad_esd and the board resistor (an ideal 200 ohm with 0.5 pF of
   trace, because a board part does not move with the chip's corner). The code bus is driven through 1.5 kohm
   kit resistors and clk from a 100 MHz pulse with 200 ps edges through the same. Each comparison is one
   transient of 40 ns in which the code moves from the previous one at 2 ns and the clock edges come at 10, 20
   and 30 ns. The control block rewrites the code sources between runs. The script replays the logic's search
   on the decisions the deck made and fails the bench if a step compared another code, a decision is no logic
   level, or the bracket fails.
2. The pad at the code found, with pad_esd, the termination, the attenuator and the real preamp behind it (bias
   cell, VREF ladder at code 35). A 48 ohm port stands for the DRAM's 40 ohm pull-down and 8 ohm of line. A DC
   sweep of the port gives the pad's current against its voltage, and AC runs at the low level (port at 0 V,
   pad at 0.49 VDDQ), in the middle (port at VDDQ/2, pad near 0.75 VDDQ) and at the high level (port at VDDQ)
   give the impedance at the pad.

The pad rests at its open level, 7 to 10.5 mV below VDDQ, because the attenuator draws current. We take the
pad's DC resistance at each of 41 levels from 0.49 VDDQ up to the open level as the chord to the open level,
and at the open level itself as the slope. Without the attenuator this is the chord to VDDQ. The legs are
nonlinear (the switches are in triode), so `resistance_ohm` is the resistance furthest from 50 ohm over those
levels. `return_loss_db` is the worst of |Γ| against 50 ohm from 10 to 800 MHz over the three levels.

Bench zq_offset (the same script with `offset`) holds the zq pin at VDDQ/2 + delta and finds by a 14-step binary
search the delta at which cmp turns to 1. That is the offset of the comparator and its reference together.

tests/test_termination.py holds the known-answer and failure cases of the search replay, the trip point, the
pad resistance and the return loss.

## Results

Schematic with estimated wire loads, `signoff sim signoff/lane.toml BENCH --corner CORNER`, no mismatch.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Bench |
|---|---|---|---|---|---|
| code found | 28 | 38 | 37 | 18 | termination |
| replica at that code, ohm | 200.20 | 202.21 | 199.99 | 202.69 | termination |
| replica one code above, ohm | 197.11 | 199.51 | 197.17 | 199.03 | termination |
| termination alone at 0.5 VDDQ, ohm | 50.11 | 50.59 | 50.02 | 50.68 | termination |
| pad at 0.49 VDDQ, ohm | 49.94 | 50.44 | 49.91 | 50.47 | termination |
| pad at its open level, ohm | 47.72 | 48.40 | 46.82 | 48.09 | termination |
| termination.resistance_ohm (45 to 55) | 47.72 | 48.40 | 46.82 | 48.09 | termination |
| open level below VDDQ, mV | 8.5 | 7.1 | 7.2 | 10.5 | termination |
| return loss at low, middle, high level, dB | −25.17, −26.60, −25.83 | −25.14, −26.30, −25.70 | −23.82, −26.06, −25.02 | −24.76, −27.15, −26.50 | termination |
| termination.return_loss_db (at most −18) | −25.17 | −25.14 | −23.82 | −24.76 | termination |
| decisions 18 ns after the code moved that differ | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | termination |
| comparator trip point, mV | 0.03 | 0.07 | 0.42 | 0.01 | zq_offset |
| replica against four times the termination, all codes, % | 0.00 to 0.11 | 0.00 to 0.11 | 0.01 to 0.18 | −0.01 to 0.18 | termination_table |
| CPU of bench termination, s | 17 | 7 | 18 | 20 | termination |

Both rows are met on the schematic at all four corners. The worst resistance is at the open level every time,
4.0 to 6.2 % below the value at 0.49 VDDQ, because the switches conduct better with less voltage across them.
With the termination's 15 fF wire estimate the pad reaches 433 fF at its low level at ss_n40C_1v71 (bench
termination_rl), 3 fF above the plan's 430 fF, and the return loss still has 5.8 dB of margin there.

### Mismatch

`make zq-mismatch` runs 20 fixed-seed mismatch samples of both benches at tt_025C_1v80 and ss_n40C_1v71, one
ngspice at a time, and writes the records into doc/review/. It took 17 minutes. The termination's own legs
carry their mismatch too, so the spread below is the whole calibrated error apart from the board resistor.

| Figure, 20 samples | tt_025C_1v80 | ss_n40C_1v71 |
|---|---|---|
| code found | 27 to 28 | 36 to 37 |
| termination.resistance_ohm | 47.41 to 51.20 | 46.44 to 48.10 |
| termination alone at 0.5 VDDQ, ohm | 49.81 to 51.38 (σ 0.48) | 49.67 to 51.32 (σ 0.50) |
| termination against a quarter of the replica, % | −0.63 to 1.06 (σ 0.45) | −0.65 to 1.59 (σ 0.55) |
| replica against 200 ohm, % | −0.15 to 1.92 | −0.37 to 1.46 |
| termination.return_loss_db, worst | −24.22 | −22.77 |
| comparator trip point, mV | −4.05 to 1.35 (σ 1.46, mean −0.56) | −3.82 to 1.87 (σ 1.48, mean −0.12) |

Every sample meets both rows. A sample is one draw of the kit's mismatch models and proves no yield.

### Budget against the runs

| Term | Budget | Seen | Run |
|---|---|---|---|
| quantisation | ±1 % | 0 to +1.35 % (replica above 200 ohm at the code found), one-sided, step 1.35 to 1.84 % | termination, four corners |
| attenuator load | 1 % | −0.22 to −0.40 % (pad at 0.49 VDDQ against the termination alone at 0.5 VDDQ) | termination, four corners |
| replica mismatch | 2 % | σ 0.45 to 0.55 %, worst +1.59 % in 20 samples, termination legs included | make zq-mismatch |
| comparator offset | 1.5 % | σ 1.47 mV, worst −4.05 mV, at 0.22 to 0.23 % per mV: σ 0.34 %, worst 0.9 % | make zq-mismatch |
| leg nonlinearity | none | −4.0 to −6.2 % from 0.49 VDDQ to the open level | termination, four corners |

The four budgeted terms come out inside their shares. The budget left out the legs' nonlinearity, and that is
now the largest term. Calibration at VDDQ/2 sets the low level, so the high level sits 4 to 6 % low. The worst
mismatch sample at ss_n40C_1v71 reads 46.44 ohm, 1.44 ohm inside the limit.

## Design failures

- The first comparator fed its NAND SR latch straight from the StrongARM outputs. At tt_025C_1v80 the same code
  (28, zq pin 0.48 mV below VDDQ/2) gave cmp = 0 in the search and cmp = 1 in the bracket, so the bracket failed.
  The NAND inputs' load followed the latch state and favoured the previous decision. Equal inverters now isolate
  the outputs and a NOR latch holds the decision.
- With one string of two units on the sense side against the divider's two strings of four, the trip point was
  +1.7 mV at tt_025C_1v80 and +1.9 mV at ss_125C_1v71 (bench zq_offset). The inputs swing by 30 to 40 mV with the
  kickback of the 16 um² pair, and the two networks recovered differently. The sense side now has the same two
  strings of four, and the trip point is 0.01 to 0.42 mV.
- In the first mismatch run the trip point had σ 1.89 mV at tt_025C_1v80, against 1.2 mV from the input pair
  alone. Latch pairs of 4/1 in place of 2/0.5 and reference units of twice the area brought it to 1.46 mV.
- A single deck with the ZQ search and the pad took 87 s at tt_025C_1v80, against 9 s without the bias cell and
  the preamp, because the bias cell slows every time step and every point of the DC sweep. The ZQ search now
  runs in a deck of its own (about 4 s), and the pad deck's DC sweep uses 20 mV steps (41 s at 5 mV). The
  open-level slope moved by 0.03 %.

## Not done

- The board resistor's own 1 % is not in the bench. It moves the result one for one.
- No temperature drift after calibration: each corner calibrates at its own temperature.
- ESD on the zq pin is the DQ pad cell, not simulated for discharge current.
- The comparator was clocked at 100 MHz only. A free-running clock gave the same decision on five successive edges
  within 0.05 mV of the trip point (ss_n40C_1v71, plain ngspice run), but the RTL's wait was not simulated with
  the transistors.
- Everything is schematic. Nothing is drawn or extracted.
