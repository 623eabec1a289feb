# Lane transient speed

We aimed the lane transient at about 1 CPU s a bit, the figure of a lean lane deck in the kit notes, so that
four corners of 150 PRBS7 bits cost about 10 CPU minutes of a whole run. The deck of the last landing took
11.4 CPU s a bit at tt_025C_1v80. All figures are schematic, from plain ngspice runs of the lane deck through
`scripts/lane_speed.py` (150 bits unless given). Every 150-bit run at tt_025C_1v80 kept the bits and words of
the reference (reltol 1e-4, 2.5 ps cap) and its eye and energy within 1 %.

| Attempt | What was tried | Best figure | Run |
|---|---|---|---|
| 1 | A longer step cap in place of the 5 ps print step (10 and 20 ps) | 7.2 CPU s a bit at 20 ps, 7.5 at 10 ps | tt_025C_1v80, `lane` and `steps` (40 bits) |
| 2 | Looser truncation and Newton limits and another integration method: reltol 2e-3, trtol 14, itl4 25, Gear order 2, each at 20 ps | no gain: the same number or up to 18 % more Newton iterations than without the change | tt_025C_1v80, `steps` (40 bits) |
| 3 | Device bypass, alone and with rshunt 1e12, at 10 ps | 6.2 to 6.8 CPU s a bit at tt, but at ss_n40C_1v71 the operating point came out with the bias cell's pd_b at mid-rail and the lane never clocked | tt_025C_1v80 and ss_n40C_1v71, `lane` |

We kept the 10 ps cap without bypass: 7.5 CPU s a bit at tt_025C_1v80 and 7.1 at ss_n40C_1v71. The target stays
unmet.

What is left is the circuit itself. About 2,000 MOSFETs are evaluated about four times a time point, and the
truncation error allows steps of little more than 10 ps: a 20 ps cap still took 57 points a UI, with a quarter
of its steps rejected, because the strobe chain, five slicers, the select, the divider and three
demultiplexers all switch every UI. A deck near 1 CPU s a bit would need fewer devices switching every UI,
which the lane bench cannot drop without losing the figures it is there for.

## Extracted summing node, 136 bits

A second round ran on the netlist with the extracted summing node (about 2,000 MOSFETs and 136 PRBS7 bits)
with the model's codes at tt_025C_1v80 and ss_n40C_1v71. Every figure is from plain ngspice runs of the lane
deck through `scripts/lane_speed.py lane` on snapshots of `signoff sim` model runs at those corners
(build/lane_speed/tt and build/lane_speed/ssn40), one process at a time. The reference is reltol 1e-4 with the
bench's 10 ps cap (setting `reference_10p`).

| Attempt | What was tried | Best figure | Run |
|---|---|---|---|
| 4 | Sparse in place of KLU | 245 against 182 CPU s on a 6-bit deck, load, factor and solve time all higher: KLU stays | tt_025C_1v80, a 6-bit lane deck from `lane_bench.lane_deck` in plain ngspice, with the codes of the earlier convergence test |
| 5 | Device bypass set once the transient has taken its first step, so the operating point is found without it | 6.61 against 7.01 CPU s a bit at tt (6 % less, load time of an iteration 11.3 against 12.9 ms) and 6.23 against 7.65 at ss_n40C_1v71 with the right operating point, but two error samples of the reference flipped at tt and the eye height fell 2.8 % against the bench setting at ss_n40C_1v71 | tt_025C_1v80 and ss_n40C_1v71, `lane bypass_after_op` |
| 6 | A shorter tail after the last bit, cut from finished runs | no safe gain: the last word is read 2.1 ns (tt) and 0.6 ns (ss_n40C_1v71) before the end, and a tail 6 ns shorter compares 126 bits at ss_n40C_1v71 | tt_025C_1v80 `tails` on `reference_10p`, ss_n40C_1v71 `tails` on `bypass_after_op` |

The bench setting (max step 10 ps, rshunt 1e12, no bypass) took 7.01 CPU s a bit at tt_025C_1v80 and 7.65
at ss_n40C_1v71, and it kept every word of the reference at tt. We kept it, because bypass after the operating
point changed two error samples at tt and the eye height by 2.8 % at ss_n40C_1v71, and `after_op` stays empty. The target of about 1 CPU s a bit stays unmet.

# Characterisation time

The whole run needs the characterisation at about 11 CPU minutes a corner (Lane transient speed and
characterisation time, Whole run), and a corner's characterisation sets much of the lane bench's wall time. All
figures are schematic, from the model bench at tt_025C_1v80 with two workers.

| Attempt | What was tried | CPU | Characterisation wall | Run |
|---|---|---|---|---|
| 1 | Blocks and their decks side by side, slots in the order asked for | 1,052 CPU s | 892 s | `signoff sim` model, build/ci_time/model_tt_fifo_run |
| 2 | The same with ranked slots, the front end's decks served first | 1,103 CPU s | 792 s | `signoff sim` model, build/ci_time/model_tt |

The CPU did not fall, because neither attempt changes a deck, and the 11 CPU minutes stay unmet at about 18.
The wall time is now the front end's own chain of four decks (768 CPU s). Running its pad edges, pad load and
strobe path decks side by side is the next step for the wall time. A lower CPU needs fewer or shorter decks,
above all the strobe path (363 CPU s) and the pad load (285 CPU s), or one characterisation a corner shared by
the model and lane benches.
