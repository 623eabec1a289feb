.subckt slicer inp inn refp refn clk outp outn vdd vss trim0 trim1 trim2 trim3 trim4 trim5

* CLOCK
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; small, the clk pin carries about 9 fF
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; clkb falling starts the integrator
xckdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clkd takes every reset off the clk pin
xckdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clkb clkb vss 3f ; wire, est.

* RESERVOIR
* The integrator draws its charge from a capacitor that is refilled while clk is low, so the tail node
* starts high at the edge and the current stops by itself once the capacitor has sagged.
xpre res clkd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; refills 200 fF inside the reset half
xres res vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF
xtail tail clkb res vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* INTEGRATOR
* Side a collects inp and refn, side b collects inn and refp, so the decision follows (inp-inn) - (refp-refn).
* The reference gates see about the source resistance of the inputs, so kickback moves both pairs alike.
xrgp refp grefp vss sky130_fd_pr__res_high_po w=1.41 l=1 ; about 500 ohm
xrgn refn grefn vss sky130_fd_pr__res_high_po w=1.41 l=1
xinp int_a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; 2.1 um2 for offset
xinn int_b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
xrefp int_b grefp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; equal to the input pair
xrefn int_a grefn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
xfba int_a int_b vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; splits the integrator nodes early
xfbb int_b int_a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstia int_a clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrstib int_b clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* LATCH
* A second StrongARM whose input pair is driven by the integrator nodes, so it needs no clocked tail.
* The side that integrates faster pulls its own output low. lvt cross-coupled devices keep the
* regeneration fast at ss_n40C_1v71, where the decision nodes meet near mid-supply. The resets take clkd,
* which releases them about two gates after clk, still before the integrator reaches the drivers.
xdrva xa int_a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrvb xb int_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlna out_a out_b xa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb out_b out_a xb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpa out_a out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; light, lets the falling side go
xlpb out_b out_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrstoa out_a clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrstob out_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrstxa xa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrstxb xb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* OFFSET TRIM
* A small pair on the integrator nodes, its gates moved in opposite directions by two R-2R ladders
* (true and inverted bits) scaled to about 0.45 V +/- 0.13 V, so the trim is linear in code. Nothing
* switched may sit on the integrator nodes: its capacitance would follow the code.
* The inverted ladder's end leg goes to vdd, which is worth one ladder LSB, so code 100000 is centred.
xtrimb int_b trim_g tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=3.0 ps=3.0
xtrima int_a trim_h tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=3.0 ps=3.0
xladb0 trim0_b gb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8 ; 2R, about 400 kohm
xladb1 trim1_b gb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladb2 trim2_b gb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladb3 trim3_b gb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladb4 trim4_b gb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladb5 trim5_b trim_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladbe gb0 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladb01 gb0 gb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4 ; R
xladb12 gb1 gb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xladb23 gb2 gb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xladb34 gb3 gb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xladb45 gb4 trim_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xupb vdd trim_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=23.5 ; shift and scale to the input common mode
xdnb trim_g vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.4
xlada0 trim0 ga0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada1 trim1 ga1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada2 trim2 ga2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada3 trim3 ga3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada4 trim4 ga4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada5 trim5 trim_h vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xladae ga0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=58.8
xlada01 ga0 ga1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xlada12 ga1 ga2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xlada23 ga2 ga3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xlada34 ga3 ga4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xlada45 ga4 trim_h vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.4
xupa vdd trim_h vss sky130_fd_pr__res_xhigh_po w=0.35 l=23.5
xdna trim_h vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.4
xcg trim_g vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; holds the gate through kickback
xch trim_h vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xinv0 trim0_b trim0 vdd vss slicer_inverter
xinv1 trim1_b trim1 vdd vss slicer_inverter
xinv2 trim2_b trim2 vdd vss slicer_inverter
xinv3 trim3_b trim3 vdd vss slicer_inverter
xinv4 trim4_b trim4 vdd vss slicer_inverter
xinv5 trim5_b trim5 vdd vss slicer_inverter

* OUTPUT LATCH
* Equal inverters keep the held state off the decision nodes, where its Miller charge would favour
* the held decision. Each set signal pulls its own output down directly and, through a node that
* rests high, pulls the other output up, so neither edge waits for the held state to flip. A weak
* cross-coupled pair holds the decision through reset.
xbufa set_a out_a vdd vss slicer_buffer
xbufb set_b out_b vdd vss slicer_buffer
xdrvp outp outn set_a set_b clkd vdd vss slicer_driver
xdrvn outn outp set_b set_a clkd vdd vss slicer_driver
cw_outp outp vss 5f ; wire, est.
cw_outn outn vss 5f ; wire, est.
.ends slicer

.subckt slicer_inverter out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static bit
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slicer_inverter

.subckt slicer_buffer out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; skewed, trips on the falling output
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slicer_buffer

.subckt slicer_driver out other fall rise clk vdd vss
xs out fall vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fights the keeper only
xd up rise vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr up clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; up rests high before every decision
xu out up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; dfe_select gate and wire
xkp out other vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; keeper, weak so the set side wins
xkn out other vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slicer_driver
