# Slicer

## Design

The slicer is a double-tail comparator with a pfet_01v8_lvt input stage, followed by an SR latch. The first
stage is an integrator: a current-limited PMOS tail (clocked by the inverted clock) feeds a quad of four equal
pfet_01v8_lvt devices into two integrator nodes that are held at vss while the clock is low. Side a collects
inp and refn, side b collects inn and refp, so the side currents differ by gm·((inp − inn) − (refp − refn)) and
the decision follows the input minus the threshold. The second stage is a StrongARM whose input pair is a pair
of nfet_01v8_lvt devices driven by the integrator nodes. It needs no clocked tail: its outputs and internal
nodes are held at vdd by PMOS resets on clk itself, and the side that integrates faster pulls its own output
low. Equal skewed inverters take the two latch outputs to a NOR SR latch, and two inverters drive outp and
outn. outp is 1 when (inp − inn) − (refp − refn) is above the trimmed threshold, and it holds through the reset
phase until the next rising edge of clk. The one internal clock inverter (clk to clkb) drives the first tail
and the integrator resets.

The offset trim is a small pfet_01v8_lvt pair on the integrator nodes, sharing the tail. Its two gates are
moved in opposite directions by two R-2R ladders of res_xhigh_po, one driven by the trim bits and one by their
local complements, each shifted and scaled to 0.45 V ± 0.13 V. Because both gates move, the trim current is
linear in the code, and nothing that switches sits on the integrator nodes. A higher code lowers the effective
threshold (pushes the decision towards outp = 1); 100000 is the untrimmed code.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | slicer input from the summing node, 0.40 to 0.50 V common mode |
| refp, refn | in | threshold from thr_dac, 0.45 V common mode |
| clk | in | evaluates on the rising edge (CMOS) |
| outp, outn | out | decision and complement, held until the next rising edge |
| vdd, vss | supply | |
| trim0 .. trim5 | in | offset trim, offset binary, LSB first; higher code lowers the threshold |

Sizes that matter:

- Quad devices 6/0.35 µm (2.1 µm² each). The kit's pfet_01v8_lvt mismatch is 10.89 mV·µm per device, so the four
  quad devices give about 15 mV (1 σ) of input offset; the trim pair and latch add a few mV.
- First tail 3/0.15 µm. A stronger tail raises the quad's overdrive and lowers the integration gain.
- Latch drivers 3/0.15 µm nfet_01v8_lvt, so the second stage acts from about 0.4 V on the integrator nodes,
  while the quad is still saturated.
- Integrator resets 1 µm. The quad ties the tail node to the integrator nodes during reset, so the resets
  also discharge the tail.
- Trim pair 1.2/0.35 µm, ladder R about 200 kΩ; the trim ladders draw about 20 µA from vdd statically.
- Input capacitance is about 14 fF on each of inp and inn (2.1 µm² of gate in saturation plus overlap), so the
  five slicers put about 70 fF on each preamp output. The clk pin carries about 9 fF.

## Results

All figures are schematic runs through `signoff sim signoff/lane.toml BENCH --corner C`, with 5 fF of
dfe_select input on each output, inputs from 500 Ω kit resistors and the clock through two kit inverters.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | Bench |
|---|---|---|---|---|
| clk to outp rising, 5 mV (ps) | 326 | 435 | 402 | slicer_timing |
| clk to outp falling, 5 mV (ps) | 418 | 557 | 529 | slicer_timing |
| clk to outn rising, 5 mV (ps) | 334 | 444 | 417 | slicer_timing |
| sampling delay, clk pin to flip point, ±10 mV step (ps) | 91 | 132 | 117 | slicer_timing |
| clk edge at the pin, 10 to 90 % (ps) | 44 | 56 | 52 | slicer_timing |
| supply current at 800 MHz, toggling (µA) | 279 | 243 | 208 | slicer_timing |

model/blocks/slicer.py, run at tt_025C_1v80 through model.ngspice.standalone, returned a sampling delay of
95.8 ps (5 ps sweep), clk to outp of 418 ps and a threshold gain of 1.090. It took 193 s of wall time on the
shared machine, four runs each with the kit's 12 s library load.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | Bench |
|---|---|---|---|
| threshold gain, d(threshold)/d(refp − refn) | 1.089 | 1.057 | slicer_threshold |
| largest deviation from a straight line, refp − refn from −0.55 to +0.55 V (mV) | 0.9 | 5.4 | slicer_threshold |
| threshold at refp − refn = ±0.55 V (mV) | −599 / +598 | −577 / +576 | slicer_threshold |
| threshold shift, input common mode 0.40 to 0.50 V, refp − refn = 0.3 V (mV) | 111 | 146 | slicer_threshold |
| trim range, code 0 / code 63 against 100000 (mV) | +51.8 / −50.3 | +49.6 / −48.2 | slicer_threshold |
| mean trim step / step around 100000 (mV) | 1.62 / 1.46 | 1.55 / 1.35 | slicer_threshold |
| threshold at code 100000 and refp = refn (mV) | −0.9 | −0.9 | slicer_threshold |

One reference pair reaches the whole ±0.55 V range: the threshold stays within 1 mV of a straight line of gain
1.09 at tt, and within 5.4 mV of a line of gain 1.06 at ss_n40C_1v71. The bench feeds the inputs through
500 Ω and the references from ideal sources, so kickback on the inputs is the likely reason for a gain above 1;
the two were not separated. The gain depends on the input common mode
against the references' 0.45 V, because the input and reference devices then run at different overdrive: with
0.3 V of threshold it moves by 111 mV (tt) and 146 mV (ss_n40C_1v71) between an input common mode of 0.40
and 0.50 V, about ±18 to ±24 % of gain.
The adaptation absorbs a fixed gain, and the model takes threshold_gain at 0.45 V; thr_dac should centre its
references on the preamp's actual output common mode (see Findings in other blocks).

DR-1 (slicer part) is not met. Clock to outp at 5 mV is 529 ps at ss_n40C_1v71 and 557 ps at ss_125C_1v71
(falling decision, the worse edge) against the 300 ps budget. The integrator reaches the latch drivers'
threshold about 130 ps after the clock edge at the slow corners, and the latch needs about 80 ps to resolve
5 mV. A decision for outp = 1 then passes the isolating inverter, one NOR pull-down and the output driver
(402 ps at ss_n40C_1v71); a decision for outp = 0 also passes the NOR's series pull-up, which costs another
125 ps. outn is the mirror image: its rising edge is the fast one.

For DR-8 the sampling delay (clock edge to the step position where the decision flips, ±10 mV step) is 91 ps
at tt, 132 ps at ss_125C_1v71 and 117 ps at ss_n40C_1v71, and model/blocks/slicer.py measures it at the
model's corner (a 40 ps sweep, then a 5 ps sweep around the flip).

The supply current is within the 300 µA budget at tt and the slow corners. A first run at ff_n40C_1v89 during
design showed about 333 µA, above the budget; the bench was not run there.

## Design failures

- A single PMOS StrongARM with a switch tail ran the quad at about 0.7 V of overdrive. The integration gain
  was near 1, the integrator nodes passed the quad's saturation limit (about 0.95 V) before the latch moved,
  and the decision took about 600 ps at tt. The double-tail split lets a current-limited tail keep the quad at
  a lower overdrive while the latch draws its own current.
- Output pull-ups driven straight from the decision nodes kept the previous decision at ±5 mV at tt, where
  the same cell with isolating inverters toggled. Those gates' drains sit at the held state, so their Miller
  charge favours it. Equal inverters now isolate the decision nodes, and both rest low before every decision.
- A latch stage with a clocked NMOS tail and PMOS holders driven by the integrator nodes decided on the
  common-mode race before the integrator moved. The latch is now a StrongARM driven by the integrator nodes,
  with its resets on clk.
- With 0.42 µm integrator resets the winning side was still at 0.3 V at the next edge at ss_125C_1v71, so the
  slicer kept its previous decision at 5 mV. The resets are 1 µm.
- Trim by switched current on the integrator nodes failed three times. A dummy leg on one side only left
  about 0.5 fF of imbalance, which is about 10 mV. Legs that shared one source node per group joined the two
  integrator nodes, and the fine and coarse groups charged at different rates (a floating trim node was pumped
  to −0.65 V by the clock), which gave more than 60 mV at code 100000. An R-2R current divider from the tail
  moved its own capacitance from side to side with the code (more than 100 mV at 100000 with res_high_po), and
  with res_xhigh_po its DC solution converged to a false point (tail at −58 V). The unit for a 1.5 mV step is
  about 0.2 % of a side's current, too small for a switched device. The trim pair with static gates has none
  of these problems.
- A trim pair with one gate on a fixed divider gave +39 / −61 mV at tt, because the pair's current is square
  law in its gate voltage. Driving both gates in opposite directions made it linear.

## Not done

- Timing is not met at the slow corners (above). Paths to close it, not yet tried: a set/reset output stage
  in which set_a pulls outp down directly would remove the NOR's series pull-up from the falling decision
  (about 125 ps); the NOR latch and driver could give way to a differential pull-down latch with state
  independent inputs (about 60 ps more); the first tail node could be kept charged through reset (about
  40 ps of the 130 ps before the latch moves).
- No mismatch run was made on this cell; the offset bench (slicer_offset) will be the first. From the kit's
  coefficients the quad alone gives about 15 mV (1 σ), inside the ±48 mV trim range for 20 samples, but the
  trim pair and latch add to it.
- slicer_timing and slicer_threshold were not run at ff_n40C_1v89, and slicer_threshold not at
  ss_125C_1v71, for lack of time (about 5 and 12 minutes a corner on the shared machine).
- The tt and ss_n40C_1v71 threshold runs were made with a deck in which the first slicer's clock driver
  output shared the clock source node, so the refp − refn = −0.55 V point was clocked by the ideal source.
  The deck is corrected and was not rerun.
- The bench clock reaches 52 to 56 ps (10 to 90 %) at the slow corners, a little slower than the 30 to 50 ps
  asked, through the slicer's 9 fF clock pin.
- No pytest was written for model/blocks/slicer.py; it was run once at tt (above).

## Findings in other blocks

- dfe_select sees outp from a 2/1 µm inverter; 5 fF of its input was assumed.
- strobe_rx: each slicer's clk pin is about 9 fF.
- The offset calibration in the logic should search with the convention that a higher trim code pushes the
  decision towards outp = 1.
- thr_dac: the slicer's threshold follows refp − refn with the gain in the table; the references draw no DC
  current, and each reference gate takes about 14 fF with kickback at every edge. The threshold gain moves by
  about 18 % for each 50 mV between the preamp's output common mode and the references' common mode, so the
  references should be centred on a replica of the preamp's output common mode rather than a fixed 0.45 V.

## Faster decision path

A faster variant of the cell is kept as doc/attempts/slicer_faster_decision.spice, with the same subcircuit name, ports and
trim. It has not replaced cells/slicer.spice. It shortens clock to output at 5 mV from 557 to 348 ps
(ss_125C_1v71) and from 529 to 367 ps (ss_n40C_1v71), the worse of the four edges at each corner, and
its supply current stays within 300 µA at every corner, ff_n40C_1v89 included. It does not reach the
300 ps budget of DR-1.

Changes against cells/slicer.spice:

- Output latch. The NOR SR latch and its drivers are replaced by a set/reset latch on outp and outn. Each
  set signal pulls its own output down through a 2 µm NMOS. It also pulls a small node (up) low, which
  rests high through a PMOS on clk, and up drives a 4 µm PMOS on the other output. A weak cross-coupled
  inverter pair (0.5/0.42 µm) holds the decision through reset. A falling output now follows its set
  signal by one gate, a rising output by two lightly loaded gates, and neither edge waits for the held
  state to flip, so the NOR's series pull-up is gone from both paths.
- Integrator feedback pair removed. After each decision the cross-coupled NMOS pair held the losing node
  low against the quad, so the whole tail current flowed until reset. Without it both nodes rise to the
  tail and stop drawing, and the supply current at tt falls from 333 to 269 µA for about 15 ps more at
  ss_n40C_1v71. A version in which a NOR of the set signals released the pair after the decision was no
  faster and drew 22 µA more.
- First tail 4.5 µm (was 3 µm). Tails of 6 and 8 µm were slower at ss_n40C_1v71, because the quad's
  overdrive rises and the integrator gain falls.
- Clock inverter NMOS 3 µm (was 1.5 µm), so clkb falls about 15 ps sooner.
- Latch drivers 4 µm (was 3 µm), latch PMOS 0.6 µm (was 1 µm), to load the decision nodes less.

The equal skewed inverters on the decision nodes, the quad, the resets and the trim are unchanged, so
the input pins are unchanged. The clk pin gains about 3 fF (the wider clkb NMOS and the two 0.5 µm
PMOS that reset the up nodes), to about 12 fF by estimate, which strobe_rx must drive.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Deck |
|---|---|---|---|---|---|
| clk to outp rising, 5 mV (ps) | 254 | 336 | 339 | 195 | fast_timing |
| clk to outp falling, 5 mV (ps) | 246 | 330 | 341 | 185 | fast_timing |
| clk to outn rising, 5 mV (ps) | 263 | 348 | 367 | 201 | fast_timing |
| clk to outn falling, 5 mV (ps) | 237 | 318 | 313 | 179 | fast_timing |
| supply current at 800 MHz, toggling (µA) | 269 | 270 | 215 | 281 | fast_timing |
| held output, lowest high level over two equal decisions at 5 mV (V) | 1.70 | 1.62 | 1.63 | 1.79 | hold |
| losing set signal, highest level (V) | 0.38 | 0.41 | 0.01 | 0.45 | hold |

slicer_timing.sp, run at the two slow corners, gives the same clock to output figures to within 1 ps
(worst edge 348 ps at ss_125C_1v71, 367 ps at ss_n40C_1v71). Its sampling delay is 87 ps (ss_125C_1v71)
and 91 ps (ss_n40C_1v71), against 132 and 117 ps before, and the clock edge at the pin is 73 ps (10 to
90 %) at both, against 56 and 52 ps, because the clk pin carries more gate.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | Deck |
|---|---|---|---|
| threshold gain, d(threshold)/d(refp − refn) | 1.132 | 1.078 | slicer_threshold |
| largest deviation from a straight line, refp − refn from −0.55 to +0.55 V (mV) | 3.2 | 3.2 | slicer_threshold |
| threshold at refp − refn = ±0.55 V (mV) | −626 / +625 | −591 / +590 | slicer_threshold |
| threshold shift, input common mode 0.40 to 0.50 V, refp − refn = 0.3 V (mV) | 101 | 128 | slicer_threshold |
| trim range, code 0 / code 63 against 100000 (mV) | +54.9 / −53.6 | +50.3 / −48.9 | slicer_threshold |
| mean trim step / step around 100000 (mV) | 1.72 / 1.52 | 1.57 / 1.35 | slicer_threshold |
| threshold at code 100000 and refp = refn (mV) | −0.9 | −0.9 | slicer_threshold |

All figures are schematic. The decks (plain copies of the benches, not kept) included the kit through
sky130.lib.spice (tt, ss or ff section), with .temp and the vdd and vddq params of each corner. The plain
ss and ff sections use nominal resistors and capacitors, so only the transistors are at the corner.
slicer_timing.sp and slicer_threshold.sp are the benches with those lines added and the print step
raised to 5 ps, because ngspice also takes the print step as the largest time step. fast_timing.sp is the
5 mV part of slicer_timing (the same clock driver, 500 Ω sources and 5 fF loads) with probes on the
internal nodes, and hold.sp clocks two slicers whose input stays at +5 mV and −5 mV.

A decision for outp = 0 is 10 to 30 ps slower than one for outp = 1 at the slow corners, on either
clock edge. The untrimmed threshold of −0.9 mV makes the two 5 mV inputs 5.9 and 4.1 mV away from it,
which accounts for most of the difference.

At ss_125C_1v71 clkb falls 35 ps after clk, the integrator nodes reach 0.4 V at 109 ps, the decision
nodes cross half supply at 196 ps and the set signals at about 260 ps. Three things hold the rest of
the budget, and none of them was fixed:

- For 5 mV at the input the integrator nodes differ by only about 6 mV when the latch starts, because
  each side carries a reference device as well as an input device, so the latch resolves from a small
  start (about 90 ps from 0.4 V on the integrator to half swing on the decision nodes).
- The integrator nodes dip to about −0.16 V as the tail turns on and only start to rise 70 ps after
  clk. Halving the resets changed the dip by 20 mV only, and its source was not found.
- The skewed inverters need about 60 ps from the decision nodes to the set signals, because the losing
  decision node also falls to about 0.9 V and the inverters must stay below their trip point there.

Not run on the variant: signoff sim (the decks here carry their own models), the sampling instant at
tt and ff_n40C_1v89, slicer_threshold at ss_125C_1v71 and ff_n40C_1v89, model/blocks/slicer.py, and
any mismatch run. The dfe_select input is still the assumed 5 fF, now driven by the 4 µm pull-up
and the 2 µm set NMOS.
