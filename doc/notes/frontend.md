# Front end

The front end is the pad cell, the termination, the attenuator, the VREF ladder and the two threshold DACs.
Every cell is a schematic with estimated wire loads, and every figure below is from the schematic, run through
`signoff sim signoff/lane.toml BENCH --corner CORNER` at the four corners of the limits file.

## Design

**pad_esd.** The pad metal is a 70 fF estimated wire load. A diode_pw2nd_05v5 of 50 um² with 110 um of perimeter
(five 10 um fingers) clamps the pad to vss. Toward vddq the clamp is the drain junction of a gate-shorted
pfet_01v8_hvt (w=10, l=0.5) whose drain is drawn as large as the vss diode (50 um², 110 um), the same p+/n-well
diode as diode_pd2nw_05v5 (see the failures below). A res_high_po of about 100 ohm (w=5.73, l=0.5) leads from
the pad to `inner`, which feeds the attenuator. The termination sits on the pad itself, ahead of this resistor.

**termination.** Seven legs from vddq to the pad, each a pfet_01v8 switch at the vddq end in series with
res_high_po units: an always-on base leg and six binary legs. Every leg is built from one unit resistor (w=1.41,
l=1.24, 564 ohm of which 221 ohm are heads), four in series for the LSB leg and up to nine in parallel for the
base leg, and every switch has the same width per unit of leg conductance (4.1 um per LSB), so the legs keep
their binary weights over process and temperature. The switch is about a quarter of its leg. The base leg is
worth 36 LSB legs. A code bit high turns its leg on. The gates are NAND2s of the code bit and `en`, powered from
the cell's vddq port because the cell has no vdd, and en_b high turns every leg off, the base leg too. A 15 fF
estimated wire load stands for the leg bus and its strap to the pad. The code comes from ZQ calibration (see
Termination and ZQ calibration, Design).

A binary conductance DAC cannot hold a 2 % step over its whole range while it covers 38 to 72 ohm at every
corner. Its relative step is G_lsb/G, largest at code 0, and covering the range across the corners (resistance
from 0.85x to 1.17x of typical) needs (B + 63)/B of at least 2.6, so G_lsb/G at code 0 is at least 2.5 %. We put
the 2 % where calibration lands: the steps on both sides of the code nearest 50 ohm are at most 1.92 % at every
corner, and the largest step, at code 0 (above 72 ohm), is 2.78 %.

**attenuator.** Seven 1 kohm units (w=0.69, l=1) from `in` to `out` and three from `out` to an nfet_01v8 switch
(16 um, about 50 ohm) at vss, so the ratio is 0.303 from `in` and 0.300 from the pad. Same units in both legs
keep the ratio over corners. An inverter from vdd drives the switch, so cal high opens the shunt leg at its
ground end and no DC current flows through the preamp's calibration short. A 130 fF MIM across the series leg
and a 30 fF MIM on `out` compensate the divider against the preamp's gate, which is most of the load.

**vref_ladder.** A 6-bit R-2R ladder (20 kohm units, w=1.41) driven rail to rail by inverters from vddq, and a
resistive summing divider (45.6 kohm from the ladder, 27.8 kohm to vddq, 6.7 kohm to vss) give vref = vddq
(0.180 + 0.0763 code/64) from a 5 kohm source, which is a (0.60 .. 0.85) vddq with a = 0.300. All resistors are
res_high_po of one width, so the ratio tracks the attenuator's and VDDQ. A 6 pF MIM decouples vref. The cell has
25 transistors.

**thr_dac.** Two 7-bit R-2R ladders (4 kohm units, w=2.85) driven from vdd, one with the code and one with its
complement, each into its own summing divider with a 2 kohm Thevenin source. refp rises and refn falls by
step/2 per code, so refp − refn = code × step at vdd = 1.8 V, and a slow common-mode loop holds their midpoint
on the summing node's common mode. The divider lengths are expressions of the subcircuit parameter `step`, and
steps up to 7 mV keep every resistor positive. Each code bit passes a small inverter pair before the ladder
drivers, so the logic's buffer sees about 20 fF. Each output has a 1 pF MIM. A new code covers 1 − 1/e of its
step in 1.9 to 4.2 ns (table below), well inside the words that the logic passes over after a pattern change,
and the clocked error slicer's kickback shifts the error threshold by about 1 mV (plain ngspice of the settling
deck with the signoff corner models, tt_025C_1v80 and ss_125C_1v71). The cell has 65 transistors. The step is
ratiometric to vdd, so it is 5 % small at 1.71 V and 5 % large at 1.89 V. The model takes the step and the time
constants of its own corner.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| pad_esd | pad inner vddq vss | termination on `pad`, attenuator on `inner` |
| termination | pad vddq vss en_b code0 code1 code2 code3 code4 code5 | code bit high = leg on; gate logic runs from vddq |
| attenuator | in out vdd vss cal | vdd added, see below |
| vref_ladder | vddq vss code0 code1 code2 code3 code4 code5 vref | |
| thr_dac | vdd vss code0 .. code6 refp refn, parameter step (default 4m) | h1 instance: step=2.4m, code6 low |

The attenuator has a vdd port beyond the planned `in out vss cal`. An NMOS shunt switch that opens when cal is
high needs cal inverted, and a cell with no supply has nothing to invert it from. Driving the gate from the pad
side would make the switch resistance, and so the ratio, follow the signal.

## Figures

Schematic, all four corners. The benches are appended to signoff/lane.toml. The threshold DAC rows come from `signoff sim` runs of thr_dac_table and of the lane bench's characterisation on the cells of commit 68b6975.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Bench |
|---|---|---|---|---|---|
| termination at code 0, ohm | 86.9 | 101.7 | 97.8 | 74.0 | termination_table |
| termination at code 32, ohm | 46.0 | 53.8 | 51.8 | 39.2 | termination_table |
| termination at code 63, ohm | 31.6 | 37.0 | 35.6 | 26.9 | termination_table |
| code nearest 50 ohm (pad at 0.75 vddq) | 27 | 37 | 34 | 17 | termination_table |
| resistance there, ohm | 49.66 | 50.14 | 50.29 | 50.27 | termination_table |
| step next to that code, % | 1.61 | 1.39 | 1.45 | 1.92 | termination_table |
| largest step (code 0), % | 2.78 | 2.78 | 2.78 | 2.78 | termination_table |
| R(pad 0.49 vddq)/R(pad vddq) − 1, % | 4.6 | 4.2 | 6.6 | 4.9 | termination_table |
| pad current with en_b high, uA | 0.003 | 0.26 | 0.00001 | 0.0002 | termination_table |
| return loss, worst 10 to 800 MHz, dB | −25.2 | −25.3 | −24.5 | −25.2 | termination_rl |
| the same, pad high (port at vddq), dB | −25.7 | −25.3 | −24.9 | −25.7 | termination_rl |
| pad capacitance in all, pad low, fF | 398 | 404 | 433 | 372 | termination_rl |
| termination alone, fF | 113 | 99 | 119 | 112 | termination_rl |
| pad and ESD, fF | 164 | 181 | 170 | 150 | pad_esd_cap |
| attenuation from `in`, DC | 0.3033 | 0.3042 | 0.3029 | 0.3026 | attenuator_ac |
| attenuation from the pad, DC | 0.3003 | 0.3012 | 0.2998 | 0.2996 | attenuator_ac |
| 800 MHz against DC, pad at 0.49 / 0.75 / 1.0 vddq, dB | −0.54 / −0.21 / +0.14 | −0.12 / +0.14 / +0.35 | +0.82 / +1.05 / +1.30 | −1.19 / −0.67 / −0.16 | attenuator_ac |
| attenuator input capacitance, fF | 102 | 113 | 108 | 92 | attenuator_ac |
| share of the pad at vref, % | 0.43 | 0.44 | 0.30 | 0.44 | attenuator_ac |
| step 0.49 to 1.0 vddq, error at 1 / 2 / 4 UI, % | 2.1 / 1.6 / 0.4 | 5.1 / 3.9 / 1.4 | 10.1 / 5.7 / 1.5 | −0.9 / −0.1 / 0.0 | attenuator_step |
| VREF disturbance in that step, mV | 3.7 | 3.5 | 2.3 | 4.0 | attenuator_step |
| VREF code 0 and 63, pad-referred, vddq | 0.600, 0.849 | 0.598, 0.846 | 0.601, 0.851 | 0.602, 0.852 | vref_ladder_table |
| VREF step, pad-referred, % vddq | 0.395 | 0.394 | 0.396 | 0.397 | vref_ladder_table |
| VREF DNL, INL, LSB | 0.27, 0.19 | 0.29, 0.18 | 0.27, 0.21 | 0.26, 0.20 | vref_ladder_table |
| ladder current, uA | 53 | 42 | 46 | 67 | vref_ladder_table |
| h1 step, full scale, mV | 2.399, 151.3 | 2.275, 143.4 | 2.281, 143.8 | 2.524, 159.2 | thr_dac_table |
| error step, full scale, mV | 3.988, 506.9 | 3.784, 480.8 | 3.790, 481.8 | 4.192, 532.9 | thr_dac_table |
| offset at code 0, h1 and error, mV | 0.15, 0.40 | 0.10, 0.25 | 0.16, 0.42 | 0.21, 0.54 | thr_dac_table |
| common mode, h1 and error, V | 0.449, 0.450 | 0.449, 0.450 | 0.449, 0.450 | 0.449, 0.449 | thr_dac_table |
| DNL of the error DAC, LSB | 0.28 | 0.30 | 0.28 | 0.27 | thr_dac_table |
| time constant up and down, error DAC, ns | 2.91, 2.76 | 3.77, 3.54 | 3.67, 3.25 | 2.20, 1.94 | lane (settling decks) |
| time constant up and down, h1 DAC, ns | 3.15, 3.04 | 4.23, 4.09 | 4.02, 3.80 | 2.36, 2.24 | lane (settling decks) |
| both DACs at code 0, current, uA | 605 | 476 | 516 | 768 | thr_dac_table |

The attenuator_ac, attenuator_step and termination_rl benches load the attenuator with a copy of the real preamp
biased by the real bias cell, and VREF from the real ladder at code 35. The thr_dac bench loads each output with
a cw_ cap (40 fF for the h1 pair, 10 fF for the error pair) because the slicer cell still had unset sizes when
it ran.

model/blocks/frontend.py returns the tables of the model from one deck of 128 operating points (about 7 s at one
corner). tests/test_frontend.py runs it at tt_025C_1v80 through model.ngspice.standalone (about 12 s) and checks
range, monotonicity, the 50 ohm code, the VREF span and the threshold steps. Its two settling decks step each
threshold DAC between two codes, one copy up and one down, with the code bits driven through copies of the
logic's buf_1. The error DAC carries its slicer clocked at 800 MHz, and the h1 DAC its four slicers with their
clocks held. The time at which a copy covers 1 − 1/e of its step is the DAC's time constant in that direction
(about 30 CPU s a corner).

## Design failures

- The first attenuator was compensated for a 30 fF preamp gate (Cs 66 fF, Cp 111 fF). With the real preamp the
  800 MHz response was 6 dB down (attenuator_ac, tt_025C_1v80). The preamp's input pair (300 um lvt) shows 0.22
  to 0.30 pF at 800 MHz, depending on level and corner, measured by an AC run on the preamp pin. We moved the
  capacitance to the series leg (Cs 130 fF, Cp 30 fF). The input capacitance rose from 55 fF to 92..113 fF,
  above the 80 fF share of the pad budget, so the ESD diodes were cut from 60 to 50 um² to keep the pad at or
  below 418 fF. The remaining spread of ±1.3 dB at 800 MHz comes from the MIM corner moving against the gate
  capacitance, which is also lower when cold; a larger Cp narrowed it little and cost input capacitance. At
  ss_n40C_1v71 the attenuator overshoots a step by 10 % at 1 UI, a boost of the kind the channel needs, and at
  ff_n40C_1v89 it undershoots by 1 %. The model takes both from its own corner through the front-end step.
- diode_pd2nw_05v5 stopped every transient in which the pad reached vddq (attenuator_step, tt_025C_1v80,
  "timestep too small"). A deck with the 50 um² diode alone, 25 ohm and a step to exactly vddq fails the same
  way (0.2 mV of forward bias). Areas of 5 and 25 um² survive that step but fail when driven 0.8 V above vddq.
  Its DC forward current comes out quantised in steps of 2^-15 A, so the model loses precision there. The pad
  idles at vddq, so the lane would stop too. The gate-shorted pfet_01v8_hvt carries the same junction through
  the MOS model and converges with the pad driven 0.8 V above vddq. Its channel leaks 1 pA at tt and 0.8 nA at
  ss_125C.
- With 2 pF on vref, 1.1 % of the pad reached vref through the preamp's gate-source capacitance, with an 11 ns
  recovery (AC run of the attenuator_ac circuit, tt_025C_1v80). That is a data-dependent wander of about 10 mV
  at the preamp input. 6 pF brings it to 0.43 %.
- With a base leg of 34 LSB legs the step at 55 ohm was 2.17 % at ff_n40C_1v89. 36 LSB legs gave the steps at
  the 50 ohm code shown above and still reach 72 ohm at code 0 at ff and 38 ohm at code 63 at ss_125C.
- A single inverter per bit made VREF fall with code. The ladder now has two inverters per bit.
- The threshold DACs first had 10 kohm sources and drew 97 uA each. At 20 kohm they draw about 49 uA and the DNL
  of the error DAC halved (0.56 to 0.28 LSB).
- The first termination_rl searched the code from the port current, which includes the attenuator, and read −12
  dB. It now reads the termination's own vddq current.

## Not run

- ESD current capability (HBM, CDM) is not simulated; the kit has no ESD model for it. The clamp perimeters are
  estimates.
- No mismatch run on the R-2R ladders. The termination legs had theirs with the ZQ search (see Termination and
  ZQ calibration, Mismatch).
- Slicer kickback on refp and refn, and the wander of VREF in a transient with data, were not run; the lane will
  show both.
- termination_table checks the resistance against pad voltage at two levels only (0.49 vddq and vddq). Bench
  termination checks 41 levels at the code that ZQ calibration finds.
- The lane was not run. The channel_pad bench of the channel block was run once at tt_025C_1v80 into a folder of its own
  with the gate-shorted pmos clamp, and its transient completed (pad low 0.883 V, pad high 1.788 V).

## Findings in other blocks

- cells/lane.spice connects the terminations to `dq_in`, `dqst_in` and `dqsc_in`, the pad cell's `inner` node.
  They must go on the pad nets (`dq`, `dqs_t`, `dqs_c`); behind the pad cell's 100 ohm the termination reads
  about 150 ohm.
- cells/lane.spice instantiates the attenuator with four ports. It needs `in out vdd vss cal`, for example
  `xatt_dq dq_in dq_att vdd vss cal attenuator` and `xatt_t dqst_in dqst_att vdd vss vss attenuator`.
- cw_dq_att (15 fF) in cells/lane.spice adds to the attenuator's own 10 fF output wire and the preamp gate that
  the compensation was set with; it lowers the 800 MHz response by about 0.3 dB. It can go.
- The strobe legs use the same attenuator. Loaded by strobe_rx's input pair (about 45 fF) in place of the preamp,
  its 800 MHz response is 5.4 dB above DC (AC run, tt_025C_1v80). A cap_mim_m3_1 of about 230 fF
  (w=l=10.6) from each attenuated strobe leg to vss restores the compensation. strobe_rx now carries a 238 fF MIM
  on each input for this, and the legs sit within 0.22 dB of DC at 800 MHz at every corner (schematic, bench
  attenuator_ac).
- model.ngspice.standalone writes no .spiceinit. Without signoff's `set ngbehavior=hsa` the termination reads
  about 1 % low, so tests/test_frontend.py writes one into its folder. standalone could write it.
- benches/blocks/channel_pad.sp stops in its control block at `pad_swing_v / vq` (vq lives in another plot by
  then); its transient and measures run.
- Energy: each attenuator draws about 0.13 mA from its pad, the ladder 53 uA from vddq and the two threshold DACs
  1.47 mA from vdd at the lane's codes (tt_025C_1v80).
