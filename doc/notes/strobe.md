# Strobe receiver

## Design

The strobe receiver (cells/strobe_rx.spice) takes the two attenuated strobe legs into a pfet_01v8_lvt differential pair on vddq and turns the difference into the two half-rate clocks. Both legs use the lane's own attenuator, which is compensated for the preamp's gate (0.22 to 0.30 pF). The pair alone is a far smaller load, so a 238 fF MIM capacitor from each input to vss stands in for that gate. Being MIM like the attenuator's own capacitors, it keeps the compensation across the cap corners.

The amplifier is unchanged from the first lane. Its tail is a 15:1 mirror of the 20 µA that the bias cell sinks from its lvt diode, so the pair runs at 300 µA into 1.5 kΩ res_high_po loads to vss. The output on the dqs_c side (ampt, high when dqs_t is high) reaches the CMOS domain through a 100 fF coupling capacitor into an inverter biased at its own trip point by a 100 kΩ res_xhigh_po. A second inverter of the same size follows, and a full tap makes tap 0.

The coarse delay is a chain of fifteen taps after tap 0, plus a dummy tap that gives tap 15 the load of the others. A tap is two equal inverters, and each inverter carries the same load (the next inverter and one select buffer or its dummy), so a rising and a falling edge take the same time through a tap and the duty cycle holds along the line.

Every tap reaches the select output through the same path: its own buffer, a transmission gate onto one of four group nodes, a NAND2 group gate, a second transmission gate onto the mux node and two inverters. coarse0 and coarse1 choose one tap in every group of four, coarse2 and coarse3 choose the group. The group gates of the unselected groups hold their outputs high, so nothing toggles behind the off gates of the mux node. The eight select lines and their complements are buffered and each is held by an MOS gate capacitor, because the gates' channels coupled the unselected taps into the lines.

After sel the clock splits. clk0 takes an always-on pass gate and an inverter, clk180 two inverters. Each phase then has its own fine trim and a three-stage clock buffer. The trim is two equal inverters, each loading its output with 1, 2, 4, 8 and 16 NMOS gate capacitors (1/0.4 µm). A code bit pulls the sources and drains of its capacitors low, so the channel forms while the clock node is high. Otherwise they sit at vdd and the gate sees only depletion and overlap. No node floats, and because a rising edge on the first node is a falling one on the second, most of the capacitors' rise-fall difference cancels.

| Port | Direction | Notes |
|---|---|---|
| dqs_t, dqs_c | in | attenuated strobe legs, about 0.26 to 0.54 V, each loaded with 238 fF of MIM |
| coarse0..coarse3 | in | binary, 0 = shortest delay, CMOS levels |
| fine_even0..fine_even4 | in | clk0 trim, binary, 0 = shortest |
| fine_odd0..fine_odd4 | in | clk180 trim, binary, 0 = shortest |
| clk0 | out | rises with dqs_t rising, delayed |
| clk180 | out | inverse of clk0, trimmed on its own |
| vdd, vddq, vss | supply | amplifier and its bias on vddq, everything else on vdd |
| ibias | in | sinks 20 µA from the internal lvt diode |

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| input load | MIM 10.75 × 10.75 (238 fF) on each leg | with the pair and wires it matches the preamp gate that the attenuator expects, flat within 0.22 dB at every corner |
| input pair, tail, loads | lvt 16/0.35 (nf 8), lvt 60/1, res_high_po 0.69/2.1 | unchanged from the first lane |
| self-bias | res_xhigh_po 0.35/16.5, 100 kΩ | settles in about 10 ns; at 200 kΩ the delay still moved by 8 ps and the clk180 skew by 16 ps after 15 ns (ss_n40C_1v71) |
| tap inverters | 1.2/2.4, L = 0.15 | 56 ps a tap at ff_n40C_1v89 against the 52 ps needed |
| tap dummy, select buffer | 0.84/1.68 | the same gate on both inverters of a tap |
| transmission gates | 1/2 | |
| group gate | NAND2, 2/2 stack, 2.5 PMOS | the NMOS width sets the group gate's rise-fall balance between ss_n40C_1v71 and ff_n40C_1v89 |
| select line hold | NMOS or PMOS 3/2 on each line | line ripple from 70 to 30 mV peak to peak, and the falling-edge shift between the two halves of the coarse range from about 5 to 1.4 ps (ss_n40C_1v71) |
| split pass gate | 2 n, 6 p | 3:1, so its rising edge through the PMOS is not the slow one |
| trim drivers | 3.4/8, two per phase | about 3.3 ps a code at tt |
| trim unit | NMOS 1/0.4, m = 1 to 16 on each node | fine range at least 1.35 of the largest tap at every corner, step at most 4.3 ps |
| code line drivers | 0.42/0.84 up to 4/8 with the bit | a new code reaches its capacitors within about 50 ps |
| clock buffers | 3.4/9, 8/22 (nf 2), 20/56 (nf 4) on clk0; 3.4/9, 6/16, 14/40 on clk180 | about 50 ps edges at the slow corners into 106 fF (clk0) and 71 fF (clk180) |

The clock loads are three slicer clock pins at the 15 fF of the faster slicer, dfe_select (28 fF on clk0 and 16 fF on clk180, from the pins' charge over one edge at tt_025C_1v80) and clkdiv (3 fF on clk0), with the lane's wire estimates of 30 and 25 fF.

## Characterisation

model/blocks/strobe.py measures the model's tables with one receiver behind the lane's pad cells, attenuators and bias cell, its pads driven from 25 Ω at POD levels with 80 ps edges, and its clocks loaded with the pin loads above. Its delays run from the pad crossing of dqs_t and dqs_c, where the model's strobe reference lies.

Two independent decks step the codes during one transient each, so each pays for one operating point and one settling. The first runs fine codes 0 to 7, then coarse codes 1 to 15 and coarse 15 with fine 31. The second runs fine codes 0 and 8 to 31, both phases at the same code. Each starts after 10 periods of strobe. A set that moves the coarse code (or the fine code by more than 16) is held 3 periods and read from 1.4 periods on, any other set 2 periods and read from 0.42 periods on. The code read is the first clk0 rise in that window, with the clk0 fall and clk180 rise after it. Edges are found in Python from the written waveforms, each deck's delays are unwrapped along its sets, and the first set's delay is taken along tap 0 and the select output.

The tables agree with static runs that hold one code for the whole transient within 0.24 ps of delay and 0.3 ps of skew at ss_125C_1v71 (eight code sets, plain ngspice on the kit's corner files). The 2-period fine hold agrees with a 2.5-period hold within 0.04 ps at ss_n40C_1v71 and ff_n40C_1v89 (same runs).

## Results

All figures are from the schematic with estimated wire loads, run through `signoff sim signoff/lane.toml BENCH --corner CORNER`.

DR-7, bench strobe_rx_dr7 (the characterisation and its review):

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| coarse tap, smallest to largest | 69.9 to 70.9 ps | 90.2 to 92.0 ps | 87.0 to 88.2 ps | 55.8 to 57.3 ps |
| coarse monotonic | yes | yes | yes | yes |
| coarse range, code 0 to 15 | 1058 ps | 1372 ps | 1316 ps | 848 ps (1.36 UI) |
| coarse range less 1 UI and the duty error | 433 ps | 736 ps | 671 ps | 216 ps |
| largest fine step, both phases | 3.54 ps | 4.34 ps | 4.23 ps | 3.11 ps |
| fine trim monotonic | yes | yes | yes | yes |
| smaller fine range over the largest tap | 1.44 | 1.35 | 1.39 | 1.45 |
| largest gap in the reachable delays | one fine step | one fine step | one fine step | one fine step |
| coarse 15 and fine 31 against the sum of the tables | 0.65 ps | 0.48 ps | 0.26 ps | 0.39 ps |
| clk180 skew at codes 0, and its spread over the coarse codes | -3.3, 2.2 ps | -18.9, 1.4 ps | -20.4, 6.2 ps | 9.4, 3.3 ps |
| clk0 duty cycle over every code set | 48.6 to 50.2 % | 47.9 to 49.3 % | 46.6 to 48.8 % | 49.4 to 50.8 % |

Delay, clock edges and current, bench strobe_rx_delay. Here the clocks drive the real dfe_select and clkdiv and 15 fF for each slicer pin.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| pad crossing to clk0 rising, codes (0, 0) | 896 ps | 1178 ps | 1324 ps | 671 ps |
| same, coarse 15 | 1955 ps | 2550 ps | 2641 ps | 1518 ps |
| same, fine 31 | 998 ps | 1304 ps | 1446 ps | 754 ps |
| same, coarse 8 and fine 16 | 1513 ps | 1974 ps | 2089 ps | 1165 ps |
| clk180 skew, codes (0, 0) | -0.8 ps | -12.5 ps | -12.7 ps | 9.8 ps |
| clk0 duty cycle, codes (0, 0) and fine 31 | 50.2, 48.8 % | 49.6, 48.4 % | 48.9, 47.2 % | 50.6, 49.4 % |
| clk0 rise and fall at the pins, 10 to 90 % | 44, 39 ps | 54, 50 ps | 51, 41 ps | 36, 30 ps |
| clk180 rise and fall at the pins | 44, 40 ps | 54, 51 ps | 51, 42 ps | 36, 32 ps |
| vdd and vddq current over the four code sets | 2.48 to 2.76 mA | 2.37 to 2.64 mA | 2.25 to 2.50 mA | 2.62 to 2.94 mA |

The current includes the clock loads and stays inside the receiver's 3.5 mA share. The highest figure is at fine 31, where the trims switch all their capacitors.

Strobe leg of bench attenuator_ac (the lane's attenuator into strobe_rx, pad at low, middle and high level):

| Figure | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| DC ratio | 0.303 | 0.304 | 0.303 | 0.303 |
| largest distance from the DC ratio at 800 MHz | 0.09 dB | 0.12 dB | 0.22 dB | 0.07 dB |
| largest peak up to 4 GHz | 0.09 dB | 0.12 dB | 0.22 dB | 0.03 dB |
| input capacitance at 800 MHz | 99 fF | 111 fF | 111 fF | 87 fF |

The tables are taken with capacitors for the pin loads. At ss_125C_1v71 their code-0 delay is 4 ps longer and their clk180 skew 6 ps more negative than strobe_rx_delay reads with the real loads (plain ngspice run of the characterisation against the signoff run of the bench), because dfe_select's pins are not linear.

## Cost

Each deck simulates 83 to 99 ns. bench strobe_rx_dr7 took 136 to 176 CPU seconds a corner and 121 to 146 s of wall time with its two decks side by side, measured while the machine ran at a load of 12 to 16 on its 8 cores. Under a load near 12 the first lane's 48-run sweep took 360 CPU seconds at ff_n40C_1v89, and the same decks took 127 to 172 s. The aim of about two CPU minutes a corner is therefore not shown on this machine.

## Design failures

- The coarse delay stepped back at codes 3 to 4 and 11 to 12 at every corner. The NAND4 that gathered four taps is slower for an input lower in its NMOS stack, so each code inside a group gained about 20 ps. The mux now gives every tap the same path of buffer, transmission gates and gates.
- Tap inverters with unequal loads moved the duty cycle by about 6 ps a tap. Each tap now has two equal inverters with equal loads (a dummy select buffer on the middle node).
- The fine trim's MIM units with floating bottom plates kept a memory of when a code was set. At ff_n40C_1v89 a code read 1.3 periods after a change was 7.8 ps off a static run, because a plate switched off at another clock phase settles to another bias only through leakage. The trim now loads the clock nodes with NMOS gate capacitors whose sources and drains are driven by the code.
- A trim on one node behind one driver made that node's edge 470 ps long at fine 31 (ss_n40C_1v71) and moved clk0's duty cycle to 54 %, and its range spread 2.9 times from ff to ss with the MIM corner. Two equal trim stages with gate capacitors keep the duty cycle within 2.2 % over the fine codes, and the range spreads 1.5 times.
- With 0.42 µm drivers on the trim's code lines, the top bit took 360 ps to reach its 32 capacitors, which corrupted the first stepped decks. The drivers now scale with the bit.
- The transmission gates' channels rippled the select lines by ±35 mV in step with the unselected taps. A tap 8 positions later falls at about the selected falling edge (ss_n40C_1v71), so clk180's skew moved by 5 ps between coarse 7 and 8. Buffered select lines, each held by an MOS capacitor, cut it to 1.4 ps.
- The hold capacitors slowed the select lines to about 500 ps at ss_n40C_1v71, and a code read 1.15 periods after a coarse change was 6 ps off. Coarse changes are now read from 1.4 periods on.
- ngspice's `meas ... when ... td=` read a crossing 5.6 ps off when td fell inside the edge. The characterisation now finds every edge from the written waveforms.
- The last clock inverter at 3/7 gave 285 ps edges at ss_125C_1v71 into the faster slicers' load. Three stages up to 20/56 give about 50 ps.

## Test

tests/test_strobe.py checks the edge finding, unwrapping and review on synthetic clocks with known delays, skews and duty cycles (both signs, a delay of more than one period, a missing clock and a stopped clock, the worst tap in either order), and runs the characterisation at tt_025C_1v80 through model.ngspice.standalone. The coarse monotonic test is an ordinary test now. All 20 tests pass, in about 3.5 minutes of wall time.

## Benches

- strobe_rx_dr7: command bench (benches/blocks/strobe_rx_dr7.py) that runs the characterisation through signoff's header and netlist and prints the DR-7 figures in ps, the clk180 skew and its spread, the duty range and the decks' CPU seconds. It needs pad_esd, attenuator, bias and strobe_rx.
- strobe_rx_delay: plain deck with four receivers at codes (0, 0), (15, 0), (0, 31) and (8, 16), each behind its own pad cells, attenuators and bias cell and loaded with the real dfe_select and clkdiv. It prints the delays, skews, duty cycles, clock edges and current. It takes 4 to 13 minutes of wall time a corner on a loaded machine.
- attenuator_ac: the strobe leg next to the DQ leg, with a bias cell of its own. The DQ figures are those of the DQ-only deck.

## Not done

- No mismatch, supply noise or jitter run.
- The clock pin loads of the tables are capacitors. They follow dfe_select's pins as measured at tt_025C_1v80 and must be updated when dfe_select changes.
- strobe_rx_delay reads its edges at the first strobe period after 12.5 ns only.
- The lane was not run with this receiver.
- The characterisation's CPU time was only measured on the loaded machine (see Cost).

## Findings in other blocks

- The coarse delay table now starts at the pad crossing and includes the pad cell and attenuator, which the model's note on sampling instants leaves out of t_ref.
- bench offset_path and others that build the lane need no new cell: the strobe legs keep the lane's attenuator.
