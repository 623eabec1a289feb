# Slicer

## Design

The slicer is a double-tail comparator with a pfet_01v8_lvt input stage, followed by a set/reset output
latch. The first stage is an integrator. A quad of four equal pfet_01v8_lvt devices feeds two integrator
nodes that are held at vss while clk is low. Side a collects inp and refn, side b collects inn and refp, so
the side currents differ by gm·((inp − inn) − (refp − refn)) and the decision follows the input minus the
threshold. The quad's tail is a 200 fF MIM reservoir, refilled from vdd while clk is low and switched onto
the tail node by a PMOS on clkb. The tail node therefore starts at full overdrive at the edge instead of
recharging from the 0.75 V it sinks to during reset, and the current stops once the reservoir has sagged.
A 3 µm nfet_01v8_lvt cross-coupled pair on the integrator nodes splits them as soon as they pass its
threshold.

The second stage is a StrongARM whose input pair is a pair of nfet_01v8_lvt devices driven by the integrator
nodes. It needs no clocked tail: its outputs and internal nodes are held at vdd by PMOS resets, and the side
that integrates faster pulls its own output low. Its cross-coupled NMOS are lvt as well, because its decision
nodes meet near 0.9 V, where a regular device has little overdrive at ss_n40C_1v71. Equal skewed inverters
take the two decision nodes to set signals. Each set signal pulls its own output down directly and, through
a node that rests high, pulls the other output up, and a weak cross-coupled pair holds outp and outn until
the next decision.

The clk pin drives one inverter only (clkb, which starts the integrator and releases its resets). A second
inverter makes clkd, which refills the reservoir and releases the latch and output resets about two gates
after the edge, still before the integrator reaches the latch drivers. The pin carries about 9 fF.

The reference gates see about 500 Ω (a res_high_po inside the cell), the source resistance of the inputs.
Kickback from the integrator nodes then moves both pairs of the quad alike. With stiff references and
500 Ω inputs the threshold gain was 1.13 and moved by 2 % between an input common mode of 0.40 and 0.50 V,
even with the references at the input's own common mode (plain ngspice, tt_025C_1v80).

The offset trim is a small pfet_01v8_lvt pair on the integrator nodes, sharing the tail. Two R-2R ladders of
res_xhigh_po, one driven by the trim bits and one by their local complements, move its gates in opposite
directions about 0.45 V, so the trim current is linear in the code and nothing that switches sits on the
integrator nodes. The inverted ladder's end leg goes to vdd, worth one ladder LSB, which centres code 100000.
A higher code lowers the effective threshold (pushes the decision towards outp = 1).

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | slicer input from the summing node, 0.40 to 0.50 V common mode |
| refp, refn | in | threshold from thr_dac, centred on the summing node's common mode |
| clk | in | evaluates on the rising edge (CMOS), about 9 fF |
| outp, outn | out | decision and complement, held until the next decision |
| vdd, vss | supply | |
| trim0 .. trim5 | in | offset trim, offset binary, LSB first; higher code lowers the threshold, 100000 is centred |

Sizes that matter:

- Quad devices 6/0.35 µm (2.1 µm² each). The kit's pfet_01v8_lvt mismatch is 10.89 mV·µm per device, so
  the four give about 15 mV (1 σ) of input offset. For the input pair alone it would be about 11 mV.
- Reservoir 200 fF, tail switch 12 µm, refill PMOS 10 µm on clkd. A larger reservoir was slower at
  ss_n40C_1v71 and drew more; a smaller one ran dry before the latch had decided.
- Integrator resets 0.6 µm on clkb, latch drivers 4 µm, latch cross-coupled NMOS 2 µm and PMOS 0.6 µm.
- Clock inverter NMOS 5 µm and PMOS 1.5 µm. A stronger one loads strobe_rx (see the failures).
- Trim pair 1.2/0.35 µm, ladder R about 200 kΩ; the trim ladders draw about 20 µA from vdd statically.
- Output stage: set NMOS 2 µm, up-node NMOS 2.5 µm, pull-up PMOS 6 µm, keeper 0.5/0.42 µm.

## Thresholds

thr_dac centres refp and refn on the summing node's common mode (R3-3). Its two outputs are Thevenin
sources of 20 kΩ made of the ladder share, a fixed offset share (to vdd on refp, to vss on refn) and the rest
to an internal node cmb. A 1 µA pfet_01v8_lvt amplifier compares the midpoint of refp and refn (two 1 MΩ
res_xhigh_po) with the midpoint of sense_p and sense_n (two more), and an lvt NMOS sinks cmb until the two
agree. A 0.5 pF Miller capacitor makes the loop settle in about 1 µs, and a code change moves no common
mode, so the loop only follows the summing node's slow drift. The 2 pF decoupling and the 40 ns code
settling are unchanged. In the lane sense_p and sense_n are sum_p and sum_n, so each DAC puts 1 MΩ on each
summing node output.

In a plain ngspice operating-point deck the references' midpoint sat within 1.6 mV of the sensed common mode
at every corner, and it moved by at most 0.85 mV while the sensed common mode went from 0.40 to 0.50 V. A
30 mV step of the sensed common mode settled without overshoot in about 1 µs (ss_125C_1v71).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| code0 .. code6 | in | code, LSB first; the h1 instance ties code6 low |
| refp, refn | out | refp − refn = code × step at vdd = 1.8 V |
| sense_p, sense_n | in | the summing node outputs, whose common mode the references follow |
| step (parameter) | | 2.4m for h1, 4m for the error slicer |

## Results

All figures are schematic runs through `signoff sim signoff/lane.toml BENCH --corner C`.

Bench slicer_timing feeds the inputs from 500 Ω kit resistors and each slicer's clock through two kit
inverters, and loads each output with 8 fF for the dfe_select input. The clock to output figures take the
second to fifth edges with ±5 mV at the input, and the sampling delay is found by nine halvings of the
position of a −10 to +10 mV step.

| Figure (bench slicer_timing) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| clk to outp, worst edge, 5 mV (ps) | 220.2 | 292.4 | 276.0 | 168.3 |
| clk to outp rising / falling (ps) | 220.2 / 214.3 | 292.4 / 289.1 | 276.0 / 264.4 | 168.3 / 162.2 |
| clk to outn rising / falling (ps) | 220.7 / 213.8 | 293.2 / 288.2 | 276.5 / 263.9 | 168.7 / 161.8 |
| sampling delay, clk pin to flip point (ps) | 59.3 | 76.5 | 77.3 | 43.7 |
| clk edge at the pin, 10 to 90 % (ps) | 57.5 | 69.6 | 68.8 | 47.5 |
| clk pin charge over vdd (fF) | 9.35 | 9.25 | 8.89 | 9.52 |
| supply current at 800 MHz, toggling (µA) | 285.1 | 279.9 | 237.9 | 314.6 |

DR-1 (slicer part) is met: the worst clock to output at 5 mV is 292 ps at ss_125C_1v71 and 276 ps at
ss_n40C_1v71 against 300 ps. The supply current is within 300 µA except at ff_n40C_1v89 (315 µA), and the
five slicers draw about 1.43 mA at tt_025C_1v80 against the 1.5 mA of the budget.

Bench slicer_threshold solves every thr_dac case at its operating point, with sense_p and sense_n at the
common mode of that case, and then finds each slicer's threshold by nine halvings of a ±40 mV window with the
references at those voltages. It covers codes 0, 16, 32, 48 and 63 of the h1 DAC and 0, 32, 64, 96 and 127
of the error DAC at input common modes of 0.40, 0.45 and 0.50 V, and trim codes 0, 31, 32, 33 and 63. The
step is the corner's own, the least-squares slope through zero at 0.45 V, and the worst error is the largest
distance from code × step over both other common modes and all codes, in steps. The search deck took about
10 minutes of wall time a corner on the shared machine, and slicer_timing about 70 CPU seconds.

| Figure (bench slicer_threshold) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| h1 step at the slicer input (mV) | 2.373 | 2.251 | 2.254 | 2.494 |
| h1 threshold gain against refp − refn | 1.002 | 1.002 | 1.001 | 1.003 |
| h1 worst error over codes and common modes (steps) | 0.074 | 0.101 | 0.088 | 0.053 |
| error-DAC step at the slicer input (mV) | 3.937 | 3.734 | 3.743 | 4.139 |
| error-DAC threshold gain | 1.001 | 1.000 | 1.000 | 1.001 |
| error-DAC worst error (steps) | 0.112 | 0.168 | 0.156 | 0.108 |
| threshold shift at code 127, common mode 0.40 to 0.50 V (mV) | 0.47 | 0.78 | 0.63 | 0.47 |
| threshold at trim 100000, refp = refn (mV) | 0.08 | 0.08 | 0.08 | 0.08 |
| trim code 0 / code 63 against 100000 (mV) | +53.2 / −51.8 | +51.6 / −50.4 | +49.1 / −47.8 | +53.2 / −51.8 |
| mean trim step / step around 100000 (mV) | 1.67 / 1.50 | 1.62 / 1.50 | 1.54 / 1.42 | 1.67 / 1.50 |

R3-3 is met at ss_n40C_1v71 and ff_n40C_1v89, and at the other two corners: every threshold lies within 0.17
of a step of code × step at both common modes. The search resolves 0.08 mV, which is why the threshold at
trim 100000 reads 0.08 mV at every corner. Before the change, with 0.3 V of refp − refn, the threshold moved
by 146 mV over the same common-mode range at ss_n40C_1v71 (the first lane's slicer_threshold).

model/blocks/slicer.py characterises the model's slicer in three decks that share nothing: clock to outp
(one slicer, three edges), the sampling delay (one slicer, nine halvings in one ngspice session) and the
threshold gain (two slicers, nine halvings). characterise(sim, workers) runs them side by side when workers
is above 1. It was run outside signoff with the kit's corner files as signoff includes them and every cell
of cells/, one deck after another (workers = 1).

| Figure (model/blocks/slicer.py) | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| sampling_delay_s (ps) | 59.3 | 75.7 | 77.3 | 42.9 |
| clk_to_q_s (ps) | 219.8 | 291.8 | 275.6 | 168.1 |
| threshold_gain | 1.000 | 1.000 | 1.000 | 1.000 |
| CPU time of the three decks (s) | 40 | 48 | 47 | 41 |

The threshold gain search resolves 0.3 mV over 0.6 V, so it reads 1.000 wherever the gain lies within 0.001
of one.

The sampling search now runs on a 5 ps ceiling on the time step (2 ps before) and the threshold search on
25 ps (10 ps before). At tt_025C_1v80 and ss_n40C_1v71 both gave the same figures to the last bit of each
search, and the three decks took 19.3 and 18.8 CPU s in the model bench, against 35.3 and 43.0 s before the
change. The clock to outp deck keeps its 2 ps step, because it measures delays.

## Design failures

- A single PMOS StrongARM with a switch tail ran the quad at about 0.7 V of overdrive and took about 600 ps
  at tt. The double-tail split lets the quad run at a lower overdrive while the latch draws its own current.
- Output pull-ups driven straight from the decision nodes kept the previous decision at ±5 mV at tt, because
  their drains sit at the held state and their Miller charge favours it. Equal inverters isolate the
  decision nodes.
- A latch stage with a clocked NMOS tail and PMOS holders driven by the integrator nodes decided on the
  common-mode race before the integrator moved. The latch is a StrongARM driven by the integrator nodes.
- Trim by switched current on the integrator nodes failed three times (imbalance of a dummy leg, joined
  integrator nodes, a pumped floating node, a false DC solution). The trim is a small pair with static gates,
  both moved in opposite directions so it is linear.
- Without the integrator's cross-coupled pair both integrator nodes rose to the tail, and the latch started
  from about 1 mV for 5 mV in (plain ngspice, ss_125C_1v71). The pair is back, at 3 µm.
- The latch regenerated slowly at ss_n40C_1v71 with regular devices, whose overdrive is about 0.2 V where
  the decision nodes meet. lvt cross-coupled NMOS took 55 ps off there.
- With the latch resets and a 7 µm clock inverter on clk, the pin carried 17 fF against the first lane's 9 fF.
  In the DR-10 deck at ss_125C_1v71, with strobe legs then driven from 1 kΩ, clk0's edge was 282 ps (10 to
  90 %) with that cell and 235 ps with the cell that moved the resets to clkd. The pin now carries 9 fF, and
  with the strobe legs driven through the attenuator cell clk0's edge is 50 ps in the same deck.
- The threshold gain was 1.13 with stiff references and 500 Ω inputs, and depended on the common mode even
  with the references centred on it, because kickback moved only the inputs. The reference gates now see
  500 Ω too.
- A threshold bench that simulated the thirty DACs in every transient ran about 15 CPU minutes a corner
  before it was stopped, mostly in the poly resistors' voltage-dependent models. The DACs are now solved once
  at their operating point.

## Not done

- No mismatch run was made on this cell. From the kit's coefficients the quad alone gives about 15 mV (1 σ),
  inside the ±48 mV trim range for 20 samples, but the trim pair and latch add to it. The offset bench will
  be the first.
- The threshold gain in the lane depends on how far the summing node's source resistance departs from the
  500 Ω of the reference gates; the lane was not run with this cell.
- The trim reaches −47.8 mV at code 63 at ss_n40C_1v71, just short of −48 mV, while code 0 gives +49.1 mV.

## Findings in other blocks

- strobe_rx: each slicer's clk pin carries about 9 fF (8.9 to 9.5 fF over the corners, slicer_timing).
- dfe_select sees outp through a pass gate of its select; 8 fF of its input was assumed in the benches.
- The offset calibration in the logic should search with the convention that a higher trim code pushes the
  decision towards outp = 1, with 100000 at zero.
- thr_dac has two more ports (sense_p, sense_n), wired to sum_p and sum_n in cells/lane.spice and to a fixed
  0.45 V in the front-end tables of model/blocks/frontend.py. Bench thr_dac_table and the thr_dac part of the
  front-end note still show the old ports.
- The model takes the threshold step from refp − refn. At the slicer input it is that step times a gain of
  1.000 to 1.003 (slicer_threshold), with 500 Ω inputs.
