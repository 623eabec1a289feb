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
references on the preamp's actual output common mode (see Outside my files).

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

## Outside my files

- dfe_select sees outp from a 2/1 µm inverter; 5 fF of its input was assumed.
- strobe_rx: each slicer's clk pin is about 9 fF.
- The offset calibration in the logic should search with the convention that a higher trim code pushes the
  decision towards outp = 1.
- thr_dac: the slicer's threshold follows refp − refn with the gain in the table; the references draw no DC
  current, and each reference gate takes about 14 fF with kickback at every edge. The threshold gain moves by
  about 18 % for each 50 mV between the preamp's output common mode and the references' common mode, so the
  references should be centred on a replica of the preamp's output common mode rather than a fixed 0.45 V.
