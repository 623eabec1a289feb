# Crossed corners

The locked corners pair slow devices with high passives and fast devices with low passives, and run the
skewed processes nowhere. We ran each block's shortest bench once at the crossings that the specification's
range of 1.71 to 1.89 V and −40 to 125 °C allows and the locked corners leave out. The corners are defined in
signoff/crossed.toml.

| Corner | Process | VDD = VDDQ | Temperature | res, cap |
|---|---|---|---|---|
| ss_n40C_1v71_rclow | ss | 1.71 V | −40 °C | low |
| ff_125C_1v71_rchigh | ff | 1.71 V | 125 °C | high |
| sf_n40C_1v71 | sf | 1.71 V | −40 °C | typical |
| sf_125C_1v71 | sf | 1.71 V | 125 °C | typical |
| fs_n40C_1v71 | fs | 1.71 V | −40 °C | typical |
| fs_125C_1v71 | fs | 1.71 V | 125 °C | typical |

Every skewed corner runs at 1.71 V. The hazards that grow with supply (the shortest strobe taps, demultiplexer
hold) are worst with both device types fast, and ff_n40C_1v89 of the locked corners covers them.

Note that in this PDK's corner files, as signoff loads them, fs has the fast PMOS and the slow NMOS, and sf the
reverse. A pfet_01v8_lvt of 4/0.35 µm at 0.45 V source-gate and 125 °C carries 43 µA at fs, 38 µA at ff, 24 µA
at tt and 9.6 µA at sf, and a pfet_01v8 orders the same way (plain ngspice, one device, on the header of
a signoff run). fs_125C_1v71 is therefore the hottest corner with the fastest PMOS, a case that no locked
corner comes near.

## How the runs were made

Every figure below is from the schematic with estimated wire loads, run as
`signoff sim signoff/crossed.toml BENCH --corner CORNER`, one ngspice at a time. We checked before writing
each table that the netlists signoff used are the current cells (the summing-node cells last, see Not run).
The CPU seconds are user plus system time of each run, on a machine shared with other runs.

Each bench is judged against the target that its block was designed to, or against the specification's row
where one applies.

| Block | Bench | Judged | Target | From |
|---|---|---|---|---|
| pad_esd | pad_esd_cap | pad_esd_cap_ff | at most 250 fF | pad budget of the architecture |
| termination, zq_cal | termination | resistance_ohm, return_loss_db | 45 to 55 ohm, at most −18 dB | specification's rows |
| attenuator | attenuator_ac | strobe flatness at 800 MHz | within 0.22 dB | strobe receiver's note |
| attenuator | attenuator_ac, attenuator_step | DQ flatness, step error | no target, compared with the locked corners | front end's note |
| vref_ladder | vref_ladder_table | pad-referred range, step, DNL | 0.60 to 0.85 VDDQ, 0.4 % VDDQ a step, DNL below 1 LSB | architecture's code table |
| thr_dac | thr_dac_table | references' midpoint at code 0 against the 0.45 V sense | h1 within 8 mV, error DAC within 4 mV | ours, see below |
| bias | bias_dc | start-up from the ramp and after pd | starts, with the output current in place | summing node's note |
| preamp, summing node | preamp_ac | peaking, output common mode | at most 3 dB, 0.40 to 0.50 V | architecture |
| preamp, summing node | sumnode_dr1 | saturation margins, tail source-drain, gain | margins at least 0, tails at least 0.2 V, gain within 20 % of tt | DR-1 |
| tailpole | tailpole_tau | τ steps | monotonic, at most 15 % a code | architecture's code table |
| slicer | slicer_timing | clock to decision at 5 mV | at most 300 ps | timing budget |
| dfe_select | dfe_select_timing | setup slack, decision valid, errors | slack at least 0 (DR-10), valid by 450 ps, no error or glitch | DR-10, timing budget |
| demux, clkdiv | demux_function | word errors, margins | none, both margins positive | select and demultiplexer note |
| strobe_rx | strobe_rx_delay | fine range over the mean coarse tap, code order, current | at least 1.2 (DR-7), delay rising with code, at most 3.5 mA | DR-7, energy budget |

The VREF range is taken as met when each end lies within one step of 0.60 and 0.85 VDDQ, which is how the
locked corners read it (0.598 and 0.846 VDDQ at ss_125C_1v71). The thr_dac limits come from the slicer's own
sensitivity: at fs_125C_1v71 bench slicer_threshold gives about 0.18 % of threshold per mV of error between the
references' midpoint and the input common mode, so one step at full scale is 1/63 of the h1 range (8 mV of
error) and 1/127 of the error DAC's range (4 mV). The locked corners read −1.5 to 0.0 mV (thr_dac_table
through signoff/lane.toml, all four corners).

## Results

| Block | Bench | Crossing | Key figures | Verdict | Run |
|---|---|---|---|---|---|
| pad_esd | pad_esd_cap | all six | 155 to 176 fF, largest at fs_125C_1v71 | pass | signoff sim |
| termination, zq_cal | termination | all six | 45.50 to 48.56 ohm, return loss −20.7 to −26.1 dB, ZQ code 26 to 35 | pass | signoff sim |
| attenuator | attenuator_ac | all six | strobe legs within 0.15 dB, DQ −1.98 to +0.71 dB at 800 MHz | pass (strobe), DQ outside the locked span at fs_125C_1v71 | signoff sim |
| attenuator | attenuator_step | all six | error at 1 UI −3.8 to +5.1 %, VREF disturbance 2.3 to 4.1 mV | no target, step error inside the locked span | signoff sim |
| vref_ladder | vref_ladder_table | all six | 0.597 to 0.602 and 0.845 to 0.851 VDDQ, step 0.393 to 0.396 %, DNL at most 0.36 LSB | pass | signoff sim |
| thr_dac | thr_dac_table | the other five | midpoint error −5.4 to −0.1 mV, DNL at most 0.37 LSB | pass | signoff sim |
| thr_dac | thr_dac_table | fs_125C_1v71 | midpoint error −25.7 mV (h1), −4.9 mV (error DAC) | **fail** | signoff sim, then a plain ngspice operating point of its deck |
| bias | bias_dc | all six | 15.5 to 21.2 µA, starts in 1.08 to 1.38 µs, restarts after pd | pass | signoff sim |
| preamp | preamp_ac | all six | peaking 1.56 to 2.70 dB, common mode 0.413 to 0.471 V | pass | signoff sim |
| summing node | sumnode_dr1 | the other four | margins at least 0.113 V, gain within 10.9 % | pass | signoff sim |
| summing node | sumnode_dr1 | ff_125C_1v71_rchigh | preamp margin −0.102 V, gain 1.185 (26.0 % low) | **fail** | signoff sim |
| summing node | sumnode_dr1 | fs_125C_1v71 | preamp margin −0.123 V, gain 1.078 (32.7 % low), Gm margin 0.023 V | **fail** | signoff sim, then a plain ngspice operating point of its deck |
| tailpole | tailpole_tau | all six | τ from 0.35 to 0.68 ns (code 0) to 2.20 to 4.08 ns (code 15), steps 11.6 to 13.9 % | pass | signoff sim |
| slicer | slicer_timing | all six | 219.5 to 278.7 ps, largest at ss_n40C_1v71_rclow | pass | signoff sim |
| dfe_select | dfe_select_timing | all six | slack 64.5 to 140.2 ps, valid by 394 to 438 ps, no error or glitch | pass | signoff sim |
| demux, clkdiv | demux_function | all six | no word error, setup 219 ps and hold 222 ps at least | pass | signoff sim |
| strobe_rx | strobe_rx_delay | all six | fine range 1.32 to 1.50 taps, code order kept, at most 2.75 mA | pass | signoff sim |

The tables below give the key figures of each bench by crossing (ss −40 rc low is ss_n40C_1v71_rclow, and so
on). They are taken from the runs' logs, rounded.

pad_esd_cap

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| pad_esd_cap_ff | 169.8 | 160.5 | 155.3 | 165.4 | 166.1 | 175.5 |
| CPU, s | 1 | 1 | 1 | 1 | 1 | 1 |

termination

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| zq_code | 26 | 35 | 32 | 32 | 26 | 29 |
| resistance_low_ohm | 50.25 | 50.09 | 50.27 | 50.35 | 50.57 | 50.31 |
| resistance_ohm | 45.50 | 48.56 | 46.20 | 47.90 | 48.12 | 48.47 |
| return_loss_db | −20.70 | −26.07 | −21.98 | −25.02 | −24.24 | −25.45 |
| CPU, s | 17 | 12 | 16 | 15 | 19 | 11 |

attenuator_ac (flatness is the 800 MHz response against DC, pad at 0.49, 0.75 and 1.0 VDDQ)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| attenuator_ratio_pad_dc | 0.3007 | 0.3005 | 0.2998 | 0.3011 | 0.3000 | 0.3014 |
| attenuator_flatness_low_db | −0.74 | −0.96 | 0.24 | −0.66 | −0.48 | −1.98 |
| attenuator_flatness_mid_db | −0.45 | −0.09 | 0.48 | −0.44 | −0.06 | −0.97 |
| attenuator_flatness_high_db | −0.15 | 0.27 | 0.71 | −0.24 | 0.39 | −0.58 |
| attenuator_strobe_flatness_worst_db | 0.067 | 0.080 | 0.148 | 0.058 | 0.096 | 0.054 |
| attenuator_cin_ff | 90.6 | 116.6 | 98.2 | 102.3 | 101.6 | 107.1 |
| CPU, s | 8 | 6 | 8 | 6 | 9 | 6 |

attenuator_step (step from 0.49 to 1.0 VDDQ)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| attenuator_step_error_1ui_pct | −0.20 | 2.59 | 5.15 | 0.80 | 2.77 | −3.78 |
| attenuator_step_error_2ui_pct | 0.16 | 2.42 | 2.68 | 1.15 | 1.77 | −1.26 |
| attenuator_step_error_4ui_pct | 0.04 | 0.99 | 0.57 | 0.38 | 0.42 | −0.20 |
| attenuator_step_vref_mv | 2.94 | 3.74 | 2.29 | 3.60 | 3.37 | 4.06 |
| CPU, s | 8 | 9 | 9 | 9 | 9 | 10 |

vref_ladder_table

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| vref_ladder_pad_code0 | 0.6001 | 0.5991 | 0.6015 | 0.5980 | 0.6011 | 0.5974 |
| vref_ladder_pad_code63 | 0.8488 | 0.8478 | 0.8510 | 0.8461 | 0.8505 | 0.8453 |
| vref_ladder_step_pct | 0.3947 | 0.3947 | 0.3959 | 0.3937 | 0.3959 | 0.3934 |
| vref_ladder_dnl_lsb | 0.36 | 0.23 | 0.29 | 0.31 | 0.26 | 0.29 |
| vref_ladder_current_ua | 61.5 | 44.8 | 52.1 | 47.9 | 52.1 | 49.0 |
| CPU, s | 6 | 5 | 6 | 6 | 6 | 5 |

thr_dac_table (midpoint error is thr_dac_h1_cm_v or thr_dac_err_cm_v less the 0.45 V sense)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| thr_dac_h1_step_mv | 2.251 | 2.245 | 2.249 | 2.246 | 2.249 | 2.246 |
| thr_dac_h1_full_mv | 142.0 | 141.5 | 141.9 | 141.6 | 141.8 | 141.6 |
| h1 midpoint error, mV | −0.85 | −5.38 | −1.13 | −1.39 | −1.58 | −25.69 |
| thr_dac_h1_dnl_lsb | 0.17 | 0.11 | 0.14 | 0.15 | 0.13 | 0.15 |
| thr_dac_err_step_mv | 3.737 | 3.733 | 3.738 | 3.732 | 3.739 | 3.732 |
| thr_dac_err_full_mv | 475.2 | 474.4 | 475.2 | 474.4 | 475.2 | 474.4 |
| error DAC midpoint error, mV | −0.10 | −2.13 | −0.38 | −0.28 | −0.55 | −4.94 |
| thr_dac_err_dnl_lsb | 0.37 | 0.24 | 0.30 | 0.32 | 0.27 | 0.30 |
| thr_dac_current_ua | 71.2 | 56.8 | 60.2 | 56.6 | 60.5 | 59.8 |
| CPU, s | 13 | 10 | 16 | 9 | 16 | 7 |

The steps are those of the locked 1.71 V corners (2.246 and 3.734 mV at ss_125C_1v71, thr_dac_table through
signoff/lane.toml), 1.5 % below code × step × VDD/1.8.

bias_dc

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| ib_preamp_ua | 21.15 | 15.51 | 18.04 | 17.25 | 18.01 | 16.76 |
| supply_ua | 155.0 | 113.0 | 131.4 | 126.1 | 131.9 | 123.9 |
| start_us | 1.22 | 1.08 | 1.38 | 1.09 | 1.22 | 1.10 |
| restart_ua | 21.29 | 15.47 | 18.02 | 17.23 | 18.06 | 16.82 |
| pd_leak_na | 0.35 | 0.80 | 0.50 | 0.64 | 0.41 | 0.70 |
| CPU, s | 2 | 2 | 2 | 2 | 2 | 2 |

preamp_ac

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| gain_dc | 1.744 | 1.260 | 1.808 | 1.505 | 1.644 | 1.145 |
| peaking_db | 2.18 | 1.90 | 2.69 | 2.02 | 2.38 | 1.56 |
| cm | 0.428 | 0.471 | 0.418 | 0.467 | 0.413 | 0.449 |
| preamp_ma | 1.88 | 1.45 | 1.56 | 1.63 | 1.55 | 1.57 |
| CPU, s | 11 | 6 | 12 | 5 | 11 | 4 |

sumnode_dr1

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| gain | 1.719 | 1.185 | 1.777 | 1.478 | 1.614 | 1.078 |
| gain_deviation_pct | 7.3 | 26.0 | 10.9 | 7.8 | 0.8 | 32.7 |
| preamp_sat_margin | 0.294 | −0.102 | 0.288 | 0.113 | 0.166 | −0.123 |
| gm_sat_margin | 0.349 | 0.095 | 0.311 | 0.281 | 0.339 | 0.023 |
| tail_vsd_min | 0.467 | 0.862 | 0.446 | 0.655 | 0.693 | 0.890 |
| cm_min, cm_max | 0.426, 0.430 | 0.470, 0.473 | 0.416, 0.420 | 0.466, 0.469 | 0.411, 0.415 | 0.447, 0.450 |
| CPU, s | 11 | 6 | 13 | 7 | 12 | 5 |

tailpole_tau (τ of the pole network's differential mode, codes 0 and 15)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| tau_ns_code0 | 0.353 | 0.676 | 0.423 | 0.526 | 0.459 | 0.576 |
| tau_ns_code15 | 2.198 | 4.084 | 2.638 | 3.189 | 2.882 | 3.497 |
| step_min_pct | 12.3 | 11.6 | 12.1 | 12.0 | 12.2 | 11.8 |
| step_max_pct | 13.7 | 13.5 | 13.8 | 13.5 | 13.6 | 13.9 |
| pole_cm | 0.475 | 0.641 | 0.505 | 0.578 | 0.569 | 0.594 |
| CPU, s | 179 | 144 | 201 | 91 | 107 | 110 |

The range moves with the res and cap corners, from 0.35 to 2.20 ns at ss_n40C_1v71_rclow to 0.68 to 4.08 ns
at ff_125C_1v71_rchigh. Whether the adapted pole code stays two codes inside it (R3-2) is a question for the
model, which was not run at the crossings.

slicer_timing (5 mV input)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| clk_to_q_ps | 278.7 | 219.5 | 250.5 | 253.0 | 232.6 | 261.2 |
| sampling_delay_ps | 79.6 | 59.3 | 69.5 | 68.7 | 62.4 | 66.3 |
| clk_edge_ps | 68.8 | 56.7 | 67.3 | 66.7 | 55.7 | 57.3 |
| slicer_supply_ua | 230.9 | 322.5 | 223.4 | 268.1 | 265.1 | 308.3 |
| CPU, s | 63 | 55 | 61 | 47 | 51 | 65 |

dfe_select_timing

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| slicer_arrival_ps | 322.5 | 305.2 | 330.3 | 310.9 | 310.3 | 298.9 |
| d_valid_ps | 400.0 | 419.6 | 394.5 | 436.1 | 438.0 | 434.4 |
| setup_ps | 142.7 | 109.4 | 115.7 | 115.0 | 117.6 | 131.6 |
| setup_slack_ps | 106.1 | 104.0 | 140.2 | 86.7 | 82.8 | 64.5 |
| d_full_delay_max_ps | 721.9 | 579.2 | 659.9 | 647.0 | 627.5 | 649.4 |
| errors, glitches | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| select_current_ma | 0.71 | 0.73 | 0.66 | 0.72 | 0.68 | 0.76 |
| CPU, s | 100 | 108 | 129 | 110 | 96 | 102 |

demux_function

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| words, errors | 8, 0 | 8, 0 | 8, 0 | 9, 0 | 8, 0 | 8, 0 |
| setup_margin_ps | 259.5 | 219.0 | 220.6 | 240.1 | 229.0 | 264.9 |
| hold_margin_ps | 221.7 | 301.9 | 278.2 | 272.5 | 267.5 | 226.5 |
| current_ma | 0.44 | 0.52 | 0.42 | 0.47 | 0.44 | 0.49 |
| CPU, s | 182 | 139 | 197 | 201 | 192 | 173 |

strobe_rx_delay (mean tap is the code 15 delay less the code 0 delay over 15, fine range is fine 31 less fine 0)

| Figure | ss −40 rc low | ff 125 rc high | sf −40 | sf 125 | fs −40 | fs 125 |
|---|---|---|---|---|---|---|
| clk0_delay_c0_f0_ps | 1345 | 864 | 1058 | 973 | 1054 | 1025 |
| clk0_delay_c15_f0_ps | 2662 | 1920 | 2231 | 2160 | 2159 | 2232 |
| mean tap, ps | 87.8 | 70.4 | 78.2 | 79.2 | 73.7 | 80.5 |
| fine range, ps | 122.6 | 97.3 | 117.5 | 115.4 | 101.9 | 106.1 |
| fine range over mean tap | 1.40 | 1.38 | 1.50 | 1.46 | 1.38 | 1.32 |
| clk180 skew over the code sets, ps | −21.9 to −16.8 | −4.8 to −3.7 | 2.3 to 9.1 | 3.5 to 6.4 | −18.1 to −15.3 | −27.6 to −26.1 |
| clk0 duty cycle over the code sets, % | 46.4 to 48.6 | 49.2 to 50.2 | 47.9 to 50.3 | 49.3 to 50.8 | 47.4 to 49.0 | 47.8 to 48.7 |
| largest supply current, mA | 2.58 | 2.75 | 2.52 | 2.68 | 2.56 | 2.73 |
| CPU, s | 282 | 284 | 298 | 288 | 337 | 277 |

The four code sets keep their order at every crossing (code 0, fine 31, coarse 8 with fine 16, coarse 15).

## Failures

**thr_dac common mode at fs_125C_1v71.** The common-mode loop leaves the references' midpoint 25.7 mV below
the summing node's 0.45 V on the h1 DAC and 4.9 mV below on the error DAC (thr_dac_table). An operating point
of the same deck with the loop's nodes printed (plain ngspice on the run's deck) shows the cause. With the
fast PMOS at 125 °C the loop's pfet_01v8_lvt input pair needs only 0.15 to 0.17 V of source-gate voltage,
so its tail node sits at 0.60 V, while the nfet_01v8 mirror below it (2/1 µm) holds its diode at 0.54 V. The
pair is left with 62 to 98 mV of source-drain voltage, in triode, and the difference between its two drain
voltages reads as a 26 mV input offset. At sf_125C_1v71 the same tail node sits at 0.85 V and the error is 1.4 mV. The offset
grows as the summing node falls: in bench slicer_threshold at fs_125C_1v71 the h1 midpoint is 45 mV low with
the input common mode at 0.40 V. There the h1 threshold gain is 1.048 and the worst threshold lies 2.18 steps
from code × step (1.39 steps on the error DAC), against one step, where the locked corners read 0.05 to 0.17
step. This is the R3-3 failure returning through the loop that was its fix.

| Figure (bench slicer_threshold) | ff_125C_1v71_rchigh | fs_125C_1v71 |
|---|---|---|
| h1_threshold_gain | 1.010 | 1.048 |
| h1_worst_steps | 0.51 | 2.18 |
| h1_cm_shift_mv | 1.56 | 8.44 |
| err_threshold_gain | 1.004 | 1.008 |
| err_worst_steps | 0.08 | 1.39 |
| CPU, s | 536 | 577 |

At ff_125C_1v71_rchigh, the other hot corner with a fast PMOS, the h1 midpoint is 5.4 mV low and the
threshold holds within half a step, which agrees with the sensitivity that the limits were drawn from.

Proposed mend: give the loop's mirror a lower gate voltage (nfet_01v8_lvt, or a wider device) or lift the
pair's tail, so that the pair keeps about 0.2 V of source-drain at fs_125C_1v71 with the summing node at
0.40 V. Rows thr_dac_h1_common_mode and thr_dac_err_common_mode hold it in signoff/crossed.toml.

**Preamp headroom (DR-1) with the fast PMOS hot.** At fs_125C_1v71 and ff_125C_1v71_rchigh the preamp device
whose gate is lowest (pad at 0.49 VDDQ, about 0.25 V on the gate) leaves saturation, by 0.123 and 0.102 V, and
the secant gain falls to 1.078 and 1.185 against 1.602 at tt (32.7 and 26.0 % low, DR-1 allows 20 %). That
device carries the larger share of the tail, so its drain sits above the output common mode (0.45 to 0.47 V)
by half the swing, about 0.26 V above its gate. The fast lvt PMOS at 125 °C has too little threshold to
keep it saturated there. The bias sets the load drop as a fixed fraction of VDD, so the output common mode
does not move with the PMOS threshold. The Gm pair of the tail tap keeps saturation at fs_125C_1v71 by only
23 mV. No locked corner has a fast PMOS hot
(ff_n40C_1v89 is cold). With the same cells the four locked corners pass, with the smallest preamp margin
0.063 V at ss_125C_1v71 and the gain within 12.3 % of tt (sumnode_dr1 through signoff/lane.toml).

Proposed mend: lower the preamp output common mode where the PMOS is fast, for example with a load current
that tracks a replica of the pair's threshold, or raise the preamp gates with a smaller attenuation. Either
moves the attenuator or the slicers' common mode and needs the summing node's benches again. Rows
preamp_saturation and preamp_gain_deviation hold it in signoff/crossed.toml.

## Observations that pass

- Termination at ss_n40C_1v71_rclow passes with 0.50 ohm to spare. Calibration sets the low level, and the
  high level is 9.5 % lower there, against 4.0 to 6.2 % at the locked corners, because the low res corner
  makes the cold slow PMOS switch a larger share of each leg (sf_n40C_1v71, slow PMOS with typical res, reads
  8.1 % lower). Ten mismatch samples at this crossing (signoff sim with 10 samples and seed 1) read 45.23
  to 46.00 ohm, so the thinnest is 0.23 ohm inside the row. A sample is one draw of the kit's mismatch
  models and proves no yield. Calibrating nearer the middle of the swing would
  split the error between the levels.
- The DQ attenuator's 800 MHz response at fs_125C_1v71 is 1.98 dB low with the pad at 0.49 VDDQ, against a
  span of −1.19 to +1.30 dB at the locked corners (attenuator_ac through signoff/lane.toml, rerun with the
  same preamp). It has no target of its own. The model takes the front end's response from the corner it
  runs at, and the lane was not run at any crossing, so its effect on the eye is unknown.
- dfe_select's setup slack is 64.5 ps at fs_125C_1v71. It holds DR-10's 0 and lies below the timing budget's
  75 ps line, which ss_125C_1v71 also misses (32 ps).
- The clk180 skew reaches −27.6 ps at fs_125C_1v71, against −12.7 to +9.8 ps at the locked corners. The fine
  trims cover it (106 ps of range there).

## Cost of the configuration

A whole run of signoff/crossed.toml simulates only the benches its rows name: termination (90 CPU s over
the six corners), thr_dac_table (71 s) and sumnode_dr1 (54 s), about 215 CPU s in all, from the runs above.
With the six corners side by side that is about a minute of wall time, plus signoff's own start-up. The other
benches are listed for `signoff sim` only. Bench slicer_threshold (about 10 CPU minutes a corner) is left out
of the configuration. Its two runs quoted here used the same corners with the bench listed (fs_125C_1v71
through an earlier state of signoff/crossed.toml, ff_125C_1v71_rchigh through a copy in our run folder).

## Not run

- The lane, the model and the logic at any crossing. The eye, the error count and the model's agreement
  at the crossings are unknown.
- The skewed processes at 1.89 V.
- No mismatch run at any crossing but the termination's ten samples at ss_n40C_1v71_rclow.
- strobe_rx_dr7, sumnode_dr4, sumnode_dr5, offset and dfe_select_dr10 at the crossings. strobe_rx_delay
  gives the mean coarse tap, not the largest, and no fine step.
- slicer_threshold at the four crossings other than fs_125C_1v71 and ff_125C_1v71_rchigh.
- The summing-node cells were being changed while these runs were made. The figures of bias_dc,
  preamp_ac, sumnode_dr1, tailpole_tau, termination, attenuator_ac, attenuator_step and vref_ladder_table
  are for the preamp with its 38 µm degeneration capacitor and the tail pole whose τ runs from 0.48 to
  2.96 ns at tt. They must be run again after any later change to those cells.
