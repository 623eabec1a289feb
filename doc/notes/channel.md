# Channel and bench DRAM driver

## Channel

The channel is our own model of the board between the DRAM and our pad. From the DRAM side it is a 250 fF pad, 600 mm of 75 um FR-4 stripline, a via with a 6 mm stub, a 10 mm package trace and our 250 fF pad. model/channel.py computes each trace's RLGC per metre from its cross-section, cascades ABCD matrices and converts them to S-parameters between 50 ohm ports. The same file writes the SPICE subcircuit, the Touchstone file and the figure.

- The striplines are centred strips between two planes. The plane spacing is solved for 50 ohm with Wheeler's formula for a strip of finite thickness (board: 225 um, package: 86 um).
- The conductor loss comes from Wheeler's incremental inductance rule, every metal wall receding by the skin depth. It agrees with the closed-form stripline attenuation of Pozar's textbook within 3 %. The skin branch is sqrt(Rdc^2 + s K^2), so it starts at the DC resistance and ends at the skin-effect resistance and internal inductance. The roughness factor multiplies K only.
- The dielectric is Djordjevic-Sarkar with poles from 1e4 to 1e12 rad/s, fitted to Dk and Df at 1 GHz. The board gives eps_inf = 3.95 and delta eps = 1.27.
- The via stub is an open coaxial line (0.25 mm drill, 0.75 mm antipad, 33 ohm) in the board laminate. Its quarter-wave notch is at 6.0 GHz, above the plotted range.
- The package trace (25 um wide, 15 um copper, Dk 3.5, Df 0.010) is an assumed build-up laminate. It adds about 0.3 dB together with the stub.

Half-ounce smooth copper gives 5.99 dB at 800 MHz in this model, not the 6.1 dB of the design review's estimate. So the copper stays at half an ounce (17.4 um) and the roughness factor is the fitted parameter. `python -m model.channel --fit` refits it.

| Figure | Value |
|---|---|
| roughness factor (fitted) | 1.0015 |
| insertion loss at 800 MHz, both pads | 6.00 dB |
| the same with smooth copper | 5.99 dB |
| insertion loss at 1.6 / 2.4 / 5.0 GHz | 10.1 / 14.1 / 33.7 dB |
| board stripline alone at 800 MHz, matched | 5.66 dB |
| effect of the two 250 fF pads at 800 MHz | 0.04 dB |
| DC resistance (board 7.93, package 0.46) | 8.39 ohm |
| group delay at 800 MHz | 4.26 ns |
| pulse peak, 1 V incident for 625 ps | 0.715 V |
| h1, h2, h5 after the peak | 0.101, 0.036, 0.0076 V |

These figures come from `python -m model.channel` and the functions it calls, with the parameters at the top of model/channel.py. The loss figure is held by tests/test_channel.py.

![S21 and pulse response](../figures/channel.png)

The figure is made by `python -m model.channel --plot doc/figures/channel.png`.

## SPICE form

`.subckt channel near far` contains no end capacitances, because the DRAM driver and pad_esd bring their own. `near` is the DRAM side. Each trace is cut into sections (board 16, package 2, stub 2). Lossless T elements (rel=10) carry the external inductance and the capacitance at eps_inf, so they carry the whole delay. Between them sit the fitted loss branches:

- a series chain of R || L pairs and the DC resistor, fitted to the skin branch with nonnegative residues at two poles a decade (1 MHz to 30 GHz);
- shunt series R-C legs fitted to eps(s) - eps_inf, so the dielectric loss and the extra low-frequency capacitance.

Every fitted value is nonnegative, so the ladder is passive. build/channel.spice and build/channel.s2p are build products (`make build/channel.spice`, which runs `python -m model.channel --spice build/channel.spice --touchstone build/channel.s2p`), and channel_pad and the lane need them. The file has 887 lines and a 25 ns pulse run takes about 3 s in ngspice. Because the T elements hold the capacitance at eps_inf, their Z0 is 52.2 ohm on the board. The legs bring the line back to 50 ohm in the band.

The check runs the written subcircuit in ngspice between a 50 ohm source (a 2 V, 625 ps pulse with 50 ps edges, so 1 V incident) and a 50 ohm load, with both 250 fF added in the deck. It compares the far end with the inverse FFT of the distributed model's S21 (1 ps steps over 200 ns).

| Figure (tests/test_channel.py) | Met | Tolerance |
|---|---|---|
| pulse peak, SPICE against FFT | +0.44 % | 3 % |
| peak time | 11 ps early | 20 ps |
| RMS error over 20 UI from 2 UI before the peak | 0.25 % of the peak | 2 % |
| largest error in that window | 1.4 % of the peak | not held |

The peak is early because the T elements run at eps_inf and the lumped legs add their delay only in steps.

## Bench DRAM driver

benches/dram_driver.spice holds `.subckt dram_driver pad ctl vss`. It is behavioural on purpose, because it stands for the DRAM outside our IP. A B source conducts ctl/(90 - 50 ctl) siemens, which is 40 ohm at ctl = 1. That law makes the pad voltage into an ideal 50 ohm linear in ctl, so the edge shape does not depend on the direction. An RC of 1 kohm and 29 fF smooths ctl, and the driver carries its own 250 fF pad capacitance.

| Figure (tests/test_channel.py, into an ideal 50 ohm) | 1.80 V | 1.71 V |
|---|---|---|
| high level | 1.800 V | 1.710 V |
| swing | 1.000 V | 0.950 V |
| pad edge 20-80 %, falling / rising | 46 / 54 ps | 46 / 54 ps |

The rising edge is slower because the pad capacitance sees 50 ohm alone when the driver is off, and 22 ohm when it is on.

## Stimulus

model/stimulus.py makes PRBS7 (x^7 + x^6 + 1) from a 7-bit Fibonacci register that starts at the seed and emits each new bit. From the all-ones seed the sequence begins with six zeros. model/lane_model.py and tests/test_measure.py use the same register.

The PWL texts drive the ctl node of a dram_driver. A 0 bit is a low pad, so ctl = 1. Every edge is a 50 ps linear ramp centred on the bit boundary, so the ctl crossing of bit n sits at start + n UI.

| Waveform | Before start | From start |
|---|---|---|
| data (`data_pwl`, `pwl_source`) | pad high (ctl 0) | ctl = 1 - bit |
| DQS_t (`strobe_pwl`, `strobe_sources`) | pad low | rises at the start of every even bit, falls at every odd bit |
| DQS_c | pad high | complement of DQS_t |

After the last bit each waveform holds its last level.

## Channel at the pad

Bench channel_pad drives the channel with dram_driver (32 low bits, 32 high bits, then 01011001) into pad_esd, the termination at the code nearest 50 ohm and the attenuator (cal low, 30 fF of preamp input on its output). The code is found in the deck by 64 DC points on a replica termination whose pad is held at 0.75 vddq. The levels are averaged over the last 4 UI of each 32-bit run, which ends 20 ns after its edge. A shorter run does not settle: the far end is open while the driver is off, so the line needs two round trips (17 ns) and the lossy tail some more.

| Corner (schematic, bench channel_pad) | code | termination | pad low | pad high | swing | swing / VDDQ |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 27 | 49.7 ohm | 0.878 V | 1.790 V | 0.912 V | 0.507 |
| ss_125C_1v71 | 37 | 50.1 ohm | 0.831 V | 1.701 V | 0.870 V | 0.509 |
| ss_n40C_1v71 | 34 | 50.3 ohm | 0.823 V | 1.701 V | 0.877 V | 0.513 |
| ff_n40C_1v89 | 17 | 50.3 ohm | 0.915 V | 1.877 V | 0.963 V | 0.509 |

The swing is 0.51 VDDQ at every corner, as the signalling plan expects with 8.4 ohm of line. The high level sits about 10 mV below VDDQ because the attenuator draws about 0.2 mA through the termination. A run takes 10 to 19 s with a 5 ps step limit. The first version, with a 1 ps limit, took 16 minutes at tt.

## Switched line

The bench driver is open-drain, so the line's far end is open whenever the driver is off. Every slow tail and echo of the line then depends on the driver's state when it comes back, and edge responses added up from isolated edges are wrong. On the tt lane pattern (150 bits of PRBS7 after an idle high) they read 87 mV low on average at the pad and up to 160 mV off, although the pad eye came out only 4.9 % low. model/pad.py therefore solves the switched driver and the line together.

- The driver is the conductance law of benches/dram_driver.spice, c/(90 − 50c) with the control ramped over 50 ps, smoothed by 1 kohm and 29 fF, and 250 fF on its pad.
- The line is `loaded_line` of model/channel.py: the near end's input impedance and the transimpedance to the far end with our pad's load across it. It uses the SPICE network (`ladder_abcd`), the network the transistor benches run, because the distributed model put the pad eye 1.2 % lower.
- At the near end C dv/dt = i − g(t) v with v = V − Z_in * i. Z_in is split into its high-frequency value r0 and the rest, and each pass solves the node exactly, by a first-order recurrence, for the rest's convolution from the pass before. The passes converge in 6 to 8 steps to 0.1 uV per volt, on a grid of UI/128.
- A bit list that repeats a PRBS period is solved as one period of the steady state, by circular convolution. A PRBS15 period (4.2 million points) takes about 80 s and is shared by every rotation of the sequence, so every seed of a run.

| Check (tests/test_pad.py) | Answer |
|---|---|
| settled low level against the line's DC resistance, 50 ohm load | within 0.2 % |
| lossless line, 50 ohm load: a 40 ohm pull-down launches −5/9 of the open level | 4/9 within 0.01 |
| lossless line, 100 ohm load, a pulse shorter than the round trip: the echo meets the driver off | 0.753 within 0.01 (superposed edges give 1.03) |
| steady state of a repeated pattern against a long transient | within 0.2 mV per volt |

## Not done

- channel_pad has no row in the limits file. Its figures are printed for the lane and the model to compare with, and judge nothing.
- The doubled stub is swept by the model (`make sweeps`), not by a transistor bench.

## Findings in other blocks

- pad_esd with a DC load on its inner node makes ngspice's transient very slow, even with nothing switching. In plain ngspice runs at tt (pad fed from vddq through 50 ohm, inner node loaded by 10 kohm), the first 0.1 ns took 11,544 Newton iterations for 396 time points. With the two diodes and a plain 100 ohm in place of the cell it took 1,935 iterations for 41 points, without the pd2nw diode 220 for 108, and with the pd2nw diode alone ngspice stopped on "timestep too small" at 1.25 fs. The pd2nw diode model near zero bias appears to be the cause. The attenuator is such a load, so the lane will meet this. channel_pad stays quick with a 5 ps step limit, but took 16 minutes with a 1 ps limit.
