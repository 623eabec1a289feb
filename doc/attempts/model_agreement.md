# Model agreement

The design review asks the model's eye height to be within 10 % of the transistors' at every corner, with the
eye measured and compared at the instant the slicers sample (R3-4). The specification's row is 20 %. All
figures are schematic, at tt_025C_1v80, on 150 bits of PRBS7 (142 in the eyes).

| Attempt | What was tried | Agreement | Run |
|---|---|---|---|
| 1 | The first model: superposed pad edges, the slicer input as a linear step response, thresholds at their DAC steps, the clocks from the pad edges' crossing and strobe_rx's tables | 17.6 % on best-phase eyes; the transistor eye middle 0.14 UI from the model's instant, the model's pad eye 4.9 % low | `signoff run` before this work (README) |
| 2 | The pad from the switched driver and the channel's SPICE network into the pad's measured admittance, the pad cell's transfer and DC bend, the front-end step read from its ramp's middle, compression, the slicers' threshold gain, the logic's error code, and the clocks from the real strobe legs with the lane's clock loads | 3.5 % at the sampling instants, at the codes that attempt 1 had chosen (model 254.8 mV, transistors 264.1 mV) | plain ngspice lane (lane 1 in the model note) |
| 3 | Attempt 2 at its own codes | 11.5 % (model 279.7 mV, transistors 250.9 mV); DR-8 0.02 UI, pad eye 0.48 % | plain ngspice lane (lane 2) |
| 4 | Attempt 3 with the adaptation's refinement of h1 and the final pole rules | 11.86 % (model 291.7 mV, transistors 260.8 mV); DR-8 0.008 UI, pad eye 0.47 % and 1.2 mV | `signoff sim signoff/lane.toml lane --corner tt_025C_1v80` |

Attempts 3 and 4 miss the review's 10 % and meet the specification's 20 %. The best figure is 11.86 % at the
sampling instants (attempt 4, which is the current model).

The remaining difference is not spread over the eye. The transistor eye measured at the summing node has a
notch at the sampling instants: at each clock edge the five slicers pull the differential input 15 to 25 mV
toward zero, and the transistor eye at the instants is 261 mV against 294 mV at its best phase 40 ps away.
The model's 291.7 mV lies within 1 % of that best. The model leaves the kickback out because no block run
characterises it. A summing-node run loaded by its five clocked slicers would give its size against time and
data, and a slicer run would say how much of it the decision sees (the sampling delay of 93 ps was measured
with the same kind of kickback into 500 ohm, so part of it is already inside that figure).

The other corners were not compared with transistor lanes.
