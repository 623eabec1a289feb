# DR-6 run of the model

Written by scripts/dr6.py (`make dr6`). Eight PRBS15 seeds and four start phases a corner, 262,144 UI each from mid-codes, model only, on these characterisation files:

- ff_n40C_1v89: build/ci_run/ff_n40C_1v89/characterisation.json
- ss_125C_1v71: build/ci_run/ss_125C_1v71/characterisation.json
- ss_n40C_1v71: build/ci_run/ss_n40C_1v71/characterisation.json
- tt_025C_1v80: build/ci_run/tt_025C_1v80/characterisation.json

| Corner | Runs | Settled by 65,536 UI | Worst settling (UI) | Normal exits | Latest exit (UI) | dLev | h1 | Amplitude | Pole | Pole codes inside its range | Decision errors, worst run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v89 | 32 | 32 | 61,550 | 32 | 88,952 | 45 | 10 to 12 | 4 | 13 to 15 | 0 | 0 |
| ss_125C_1v71 | 32 | 32 | 61,140 | 32 | 96,216 | 43 | 10 | 1 to 2 | 0 to 5 | 0 | 15 |
| ss_n40C_1v71 | 32 | 32 | 32,742 | 32 | 51,754 | 59 to 60 | 0 to 4 | 0 | 0 to 3 | 0 | 5 |
| tt_025C_1v80 | 32 | 32 | 57,566 | 32 | 247,230 | 44 to 45 | 8 to 10 | 2 to 3 | 12 to 15 | 0 | 13 |
