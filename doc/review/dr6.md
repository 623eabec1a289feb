# DR-6 run of the model

Written by scripts/dr6.py (`make dr6`). Eight PRBS15 seeds and four start phases a corner, 262,144 UI each from mid-codes, model only, on these characterisation files:

- tt_025C_1v80: build/signoff/trylane.sim.lane/spec/lane/tt_025C_1v80/characterisation.json
- ss_125C_1v71: build/lt/lane_ss_125C_1v71/spec/lane/ss_125C_1v71/characterisation.json
- ss_n40C_1v71: build/lt/lane_ss_n40C_1v71/spec/lane/ss_n40C_1v71/characterisation.json
- ff_n40C_1v89: build/lt/lane_ff_n40C_1v89/spec/lane/ff_n40C_1v89/characterisation.json

The characterisations were saved by lane bench runs with the summing node extracted from its layout (`signoff sim signoff/lane.toml lane --corner CORNER`): ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89 on the summing node as drawn now, tt_025C_1v80 on a draft of it with an 8 x 8 um pole capacitor. The adaptation is the one with coarse amplitude steps and the pole waiting for them.

| Corner | Runs | Settled by 65,536 UI | Worst settling (UI) | Normal exits | Latest exit (UI) | dLev | h1 | Amplitude | Pole | Pole codes inside its range | Decision errors, worst run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 32 | 32 | 31,842 | 32 | 87,616 | 40 | 13 to 14 | 6 | 9 to 11 | 4 | 10 |
| ss_125C_1v71 | 32 | 31 | 71,592 | 32 | 101,200 | 38 | 14 to 15 | 7 to 9 | 0 to 4 | 0 | 14 |
| ss_n40C_1v71 | 32 | 32 | 62,426 | 32 | 127,850 | 53 to 54 | 7 to 9 | 0 to 2 | 5 to 15 | 0 | 1 |
| ff_n40C_1v89 | 32 | 32 | 51,822 | 32 | 95,838 | 39 to 40 | 14 to 15 | 6 | 15 | 0 | 0 |
