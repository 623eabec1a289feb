# DR-6 run of the model

Written by scripts/dr6.py (`make dr6`). Eight PRBS15 seeds and four start phases a corner, 262,144 UI each from mid-codes, model only, on these characterisation files:

- tt_025C_1v80: build/model/tt_025C_1v80/spec/model/tt_025C_1v80/characterisation.json
- ss_125C_1v71: build/model/ss_125C_1v71/spec/model/ss_125C_1v71/characterisation.json
- ss_n40C_1v71: build/model/ss_n40C_1v71/spec/model/ss_n40C_1v71/characterisation.json
- ff_n40C_1v89: build/model/ff_n40C_1v89/spec/model/ff_n40C_1v89/characterisation.json

| Corner | Runs | Settled by 65,536 UI | Worst settling (UI) | Normal exits | Latest exit (UI) | dLev | h1 | Amplitude | Pole | Pole codes inside its range | Decision errors, worst run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 32 | 32 | 52,526 | 32 | 139,982 | 43 | 9 to 10 | 3 to 4 | 5 to 7 | 5 | 30 |
| ss_125C_1v71 | 32 | 32 | 65,276 | 32 | 102,656 | 43 to 44 | 10 | 0 to 1 | 1 to 6 | 1 | 24 |
| ss_n40C_1v71 | 32 | 32 | 33,744 | 32 | 48,914 | 58 to 59 | 1 to 4 | 0 | 0 to 5 | 0 | 18 |
| ff_n40C_1v89 | 32 | 32 | 50,226 | 32 | 101,844 | 43 | 10 to 12 | 5 to 6 | 5 to 8 | 5 | 55 |
