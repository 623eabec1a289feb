# Strobe receiver

## Design

The strobe receiver (cells/strobe_rx.spice) takes the two attenuated strobe legs (about 0.26 to 0.54 V at 1.8 V) into a pfet_01v8_lvt differential pair on vddq. Its tail is a 15:1 mirror of the 20 µA that the bias cell sinks from our diode, so the pair runs at 300 µA into 1.5 kΩ res_high_po loads to vss. We put the amplifier on vddq so that the switching current of the delay line on vdd does not move its bias. Only the output on the dqs_c side (ampt, high when dqs_t is high) is used. The other load keeps the pair balanced.

The amplifier output reaches the CMOS domain through a 100 fF MIM coupling capacitor into an inverter that is biased at its own trip point by a 200 kΩ res_xhigh_po feedback resistor. The DC level of the amplifier output therefore does not shift the switching point, and the duty cycle follows the strobe crossing. A second inverter of the same size (same trip point) and two larger inverters drive tap 0 of the delay line.

The coarse delay is a chain of fifteen taps (two inverters each, plus a dummy tap that gives tap 15 the load of the others). Two 2-to-4 NOR predecoders (coarse0/1 and coarse2/3) and an AND2 per tap make a one-hot line for each tap, and a NAND2 on every tap takes the tap and its line. The NAND2 outputs are combined by NAND4, NOR2 and NAND2 into the mux output sel, so every code passes four gates, though not at the same input positions.

After sel the clock splits. clk0 takes two inverters, clk180 an always-on pass gate and one inverter, so both see two stage delays. Each phase then has its own fine trim and clock buffer. The trim is an inverter that drives a node loaded with binary-weighted switched capacitors (MIM top plate on the node, NMOS switch from the bottom plate to vss), followed by a second inverter. The buffer ends in an inverter with wn = 3 µm, wp = 7 µm for the 80 fF of slicer, select and divider clock pins.

| Port | Direction | Notes |
|---|---|---|
| dqs_t, dqs_c | in | attenuated strobe legs, about 0.26 to 0.54 V |
| coarse0..coarse3 | in | binary, 0 = shortest delay, CMOS levels |
| fine_even0..fine_even4 | in | clk0 trim, binary, 0 = shortest |
| fine_odd0..fine_odd4 | in | clk180 trim, binary, 0 = shortest |
| clk0 | out | rises with dqs_t rising, delayed |
| clk180 | out | inverse of clk0, separately trimmed |
| vdd, vddq, vss | supply | amplifier and its bias on vddq, everything else on vdd |
| ibias | in | sinks 20 µA from the internal lvt diode |

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| input pair | pfet_01v8_lvt 16/0.35, nf = 8 | switches fully at ±0.28 V; lvt for the 0.26 to 0.54 V gate level at ss_n40C_1v71 |
| tail | pfet_01v8_lvt 60/1, 15 × the diode | 300 µA; pfet_01v8 needed 1.5 V of source-gate voltage at 20 µA in 2/1 |
| loads | res_high_po 0.69/2.1, about 1.5 kΩ | output swing about 0.27 V at tt, pole well above 800 MHz |
| coupling and bias | MIM 7 × 7, res_xhigh_po 0.35/33 | 100 fF against about 4 fF of gate, 200 kΩ keeps the high-pass corner far below 800 MHz |
| tap inverters | 0.42/0.84 then 0.42/0.95, L = 0.15 | about 45 ps per tap at ff_n40C_1v89 and 64 ps at tt (too short, see below); the wider PMOS balances the select gate's load, so the duty cycle holds along the line |
| trim driver | 2/6 | sets about 3 ps per code at ff and 8 ps at ss; the wide PMOS keeps the loaded falling edge with the rising one |
| trim unit | MIM 1 × 1.55 (about 3.1 fF) with a 0.65 µm switch, binary up to 16 units | fine range at least 1.2 of the largest tap at ff, step under 10 ps at ss |

## Results

All figures are from the schematic. The ff_n40C_1v89 sweep was run through model/blocks/strobe.py with a header of the kit's ff corner files (res and cap low, -40 C, 1.89 V) outside signoff, and matches what bench strobe_rx_dr7 runs.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| dqs_t crossing to clk0 rising, coarse 0, fine 0 | 826 ps | tt_025C_1v80 | strobe_rx_delay |
| same, coarse 15, fine 0 | 1837 ps | tt_025C_1v80 | strobe_rx_delay |
| same, coarse 0, fine 31 | 959 ps | tt_025C_1v80 | strobe_rx_delay |
| same, coarse 8, fine 16 | 1424 ps | tt_025C_1v80 | strobe_rx_delay |
| clk180 rising minus (clk0 rising + 1 UI), all codes 0 | -28 ps | tt_025C_1v80 | strobe_rx_delay |
| clk0 duty cycle, codes (0,0), (15,0), (0,31), (8,16) | 48.3, 48.9, 46.6, 47.3 % | tt_025C_1v80 | strobe_rx_delay |
| clk180 duty cycle, same codes | 51.3, 50.7, 49.6, 50.5 % | tt_025C_1v80 | strobe_rx_delay |
| supply current, vdd + vddq, at those codes | 1.01, 1.04, 1.29, 1.15 mA | tt_025C_1v80 | strobe_rx_delay |
| coarse range, code 0 to 15 | 821 ps (1.31 UI) | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| coarse steps | 62 to 68 ps inside a group of four codes, -16, +52 and +10 ps at codes 3-4, 7-8, 11-12 | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| fine step, even and odd | 2.41 to 3.28 ps, monotonic | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| fine range, even and odd | 86.3 and 85.2 ps, 1.26 of the largest step (67.9 ps) | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| largest gap in the reachable delays | 3.3 ps, one fine step | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| clk0 duty cycle | 47.9 % at codes 0, 41.8 % worst over the sweep | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| clk180 skew | -34 ps at coarse 0, -96 ps at coarse 15 | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| coarse plus fine at (15, 31) against the sum of the tables | 0.16 ps | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| monotonic | 0 (coarse 3 to 4) | ff_n40C_1v89 | strobe_rx_dr7 sweep |
| largest coarse step | 111.8 ps | ss_n40C_1v71 | strobe_rx_dr7 |
| smallest coarse step | -12.3 ps (a group boundary) | ss_n40C_1v71 | strobe_rx_dr7 |
| coarse range | 1378 ps | ss_n40C_1v71 | strobe_rx_dr7 |
| fine step, even and odd | 3.39 to 8.22 ps and 3.25 to 7.88 ps, monotonic | ss_n40C_1v71 | strobe_rx_dr7 |
| fine range, even and odd | 196.8 and 192.6 ps, 1.72 of the largest step | ss_n40C_1v71 | strobe_rx_dr7 |
| largest gap in the reachable delays | 8.2 ps, one fine step | ss_n40C_1v71 | strobe_rx_dr7 |
| clk0 duty error at codes 0 | 5.0 ps | ss_n40C_1v71 | strobe_rx_dr7 |
| coarse plus fine at (15, 31) against the sum of the tables | 1.9 ps | ss_n40C_1v71 | strobe_rx_dr7 |
| monotonic | 0 | ss_n40C_1v71 | strobe_rx_dr7 |
| largest coarse step | 108.7 ps | ss_125C_1v71 | strobe_rx_dr7 |
| smallest coarse step | -21.7 ps (a group boundary) | ss_125C_1v71 | strobe_rx_dr7 |
| coarse range | 1358 ps | ss_125C_1v71 | strobe_rx_dr7 |
| fine step, even and odd | 3.62 to 8.09 ps and 3.56 to 7.92 ps, monotonic | ss_125C_1v71 | strobe_rx_dr7 |
| fine range, even and odd | 202.9 and 197.7 ps, 1.82 of the largest step | ss_125C_1v71 | strobe_rx_dr7 |
| largest gap in the reachable delays | 8.1 ps, one fine step | ss_125C_1v71 | strobe_rx_dr7 |
| clk0 duty error at codes 0 | 11.9 ps | ss_125C_1v71 | strobe_rx_dr7 |
| coarse plus fine at (15, 31) against the sum of the tables | 7.9 ps | ss_125C_1v71 | strobe_rx_dr7 |
| monotonic | 0 | ss_125C_1v71 | strobe_rx_dr7 |

DR-7 therefore fails at all three corners on monotonicity of the coarse code. Fine step, fine range, gap and coverage pass at all three. The fine trim bridges every coarse step, so no delay is out of reach and the largest gap is one fine step, but the coarse code is not monotonic, and the taps inside a group are under 52 ps once the mux offset is taken out (see below).

## Design failures

- The first bias diode was a pfet_01v8 2/1. It needed 1.52 V of source-gate voltage at 20 µA at tt, which left the bias cell's sink at 0.28 V. The diode and tail became pfet_01v8_lvt (4/1 and 60/1), and the ibias pin now sits at about 0.92 V.
- The first taps used L = 0.5 µm to reach 52 ps. A tap then took 320 ps at tt, because pfet_01v8 at that length is far weaker than expected. The taps went back to L = 0.15 µm, and the select gate load was expected to bring them to about 55 ps at ff_n40C_1v89.
- The first CMOS converter used L = 0.3 µm inverters behind an 8 µm pair. The pair did not switch fully, the first inverter swung only 0.33 to 1.24 V, and the two inverters took 480 ps at tt. A 16 µm pair and L = 0.15 µm inverters cut that to about 170 ps.
- With minimum PMOS NAND4 and NAND2 in the mux, sel came out at 42 % duty cycle at tt and clk180 was 122 ps early. Wider PMOS in NAND4 (1.5 µm), NOR2 (3 µm) and NAND2 (2.4 µm) brought sel to 48 % and the skew to about −40 ps.
- The duty cycle drifted by about 6 ps per tap (clk0 at 40 % at coarse 15, ss_n40C_1v71), because the second tap inverter drives a NAND3 as well as the next tap. A wider PMOS there (0.95 µm) holds 51 % at ss_n40C_1v71, but ff_n40C_1v89 still reaches 43.5 % at coarse 15. A first try with L = 0.18 µm in the first tap inverter overshot to 77 %.
- The first trim (2 fF units on both inverter outputs, 1/2 drivers) gave 17 ps per code at tt. Moving the load to one node behind a 2/4 driver gave 1.9 ps per code and a 57 ps range at ff, below 1.2 × the 68 ps largest tap. The unit grew to 3.1 fF, which gives 3.2 ps per code and an 85 ps range at ff, and 8 ps per code at ss_n40C_1v71. The 2/4 driver also stretched clk0 to 61 % duty at fine code 31 at ss_n40C_1v71, so its PMOS became 6 µm.
- The coarse code is not monotonic at any corner. The NAND4 that gathers four taps is slower for an input lower in its NMOS stack, because the stack's internal nodes hang on the output while the lower device is off. Codes 0 to 3 enter at positions a to d, so each code inside a group gains about 20 ps on top of the tap, and the next group starts 60 ps early. The true tap is therefore about 45 ps at ff, below the 52 ps target. Replacing the predecoded NAND3 select with a full one-hot decode and NAND2 gates did not change this (the tap load was not the cause). The fix is a mux whose paths are identical for every code, for example a buffered tap into a transmission gate on a shared node with the one-hot line and its complement, and then a longer tap (about 60 ps at ff) to restore the coarse range.
- A deck of 47 copies side by side took more than 20 CPU minutes at ff before it was stopped, because every copy's edges set the time step of all of them. The sweep now runs one copy through 48 alterparam runs in one ngspice session, which takes about 3.5 to 4.5 CPU minutes at ff_n40C_1v89.
- A deck of many copies needs gmin stepping for its operating point, because the chain behind the self-biased inverter has no defined DC state. `.options itl1=1000` lets the plain Newton solve succeed at ss; at ff_n40C_1v89 ngspice prints a singular-matrix warning on the way, which the characterisation accepts.

## Test

tests/test_strobe.py runs the characterisation at tt_025C_1v80 through model.ngspice.standalone (176 s). Seven of its eight tests pass. test_coarse_taps_are_monotonic fails: the tt steps are 72 to 83 ps inside a group and -20 ps and +11 ps at codes 3-4 and 11-12. Coarse 0 reads 825.8 ps there, as in strobe_rx_delay.

## Benches

strobe_rx_delay is a plain deck with four receivers (each with its own supply sources) and prints the delays, duty cycles and supply current. strobe_rx_dr7 is a command bench (benches/blocks/strobe_rx_dr7.py) that runs the characterisation of model/blocks/strobe.py through signoff's header and netlist and prints the DR-7 figures in ps. It takes about 3.5 CPU minutes at the slow corners and 4.5 at ff_n40C_1v89.

## Not done

- The gap figure assumes that coarse and fine delays add. At ss_125C_1v71 the measured (15, 31) delay is 7.9 ps off the sum, about one fine step, so the gap there should be confirmed with a full 512-code run.
- characterise takes about 3.5 to 4.5 CPU minutes at one corner, above the 3 minute target.
- strobe_rx_delay was run at tt_025C_1v80 only. Its stop time (6.7 ns) was sized for the slow corners but not run there.
- No mismatch, supply noise or jitter run. The strobe legs were driven from ideal trapezoids through 1.5 kohm, not through the real pad, termination and attenuator.
- The clk180 skew grows with the coarse code (-34 to -96 ps at ff), because the tap chain shifts the duty cycle. The odd fine trim can take it out, but it uses up to 1.1 of the fine range at ff.

## Findings in other blocks

- model.ngspice.standalone() writes no .spiceinit, so ngspice runs without hsa mode outside signoff. model/blocks/strobe.py writes one into its own folder when none is there.
