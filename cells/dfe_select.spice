* GATES
.subckt dfe_select_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min, local loads only
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2:1 for equal edges
.ends dfe_select_inv

.subckt dfe_select_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a port and its wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 2:1
.ends dfe_select_inv2

.subckt dfe_select_inv4 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ tail DAC gates and 30 fF of route
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 $ 2:1
.ends dfe_select_inv4

.subckt dfe_select_invw a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
.ends dfe_select_invw

.subckt dfe_select_tg a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ passes the high level with the nfet
.ends dfe_select_tg

.subckt dfe_select_tg2 a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ slave path, sets clock to output
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 1.5x the nfet
.ends dfe_select_tg2

* y = (a1 | a2) nand b, one polarity of the forced select
.subckt dfe_select_oai21 a1 a2 b y vdd vss
xn1 y b mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=3.1 $ stacked two high, 1.5x inv2
xn2 mid a1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=3.1 ps=5.62 $ stacked two high
xn3 mid a2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=3.1 ps=5.62 $ loop input, stacked two high
xp1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ static input
xp2 y a1 pmid vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=11.1 ps=5.6 $ stacked two high, 2:1
xp3 pmid a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.6 ps=11.1 $ loop input, stacked two high, 2:1
.ends dfe_select_oai21

* y = (a1 & a2) nor b, the other polarity
.subckt dfe_select_aoi21 a1 a2 b y vdd vss
xn1 y a1 mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=3.1 $ loop input, stacked two high
xn2 mid a2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=3.1 ps=5.62 $ stacked two high
xn3 y b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ static input
xp1 pmid b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.6 ps=11.1 $ stacked two high, 2:1
xp2 y a1 pmid vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=11.1 ps=5.6 $ loop input, stacked two high, 2:1
xp3 y a2 pmid vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=11.1 ps=5.6 $ stacked two high, 2:1
.ends dfe_select_aoi21

* y = a nand b, for the serialiser's window
.subckt dfe_select_nand2 a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.49 pd=7.3 ps=3.94 $ stacked two high
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends dfe_select_nand2

* y = (a1 & b1 | a2 & b2) inverted
.subckt dfe_select_aoi22 a1 b1 a2 b2 y vdd vss
xn1 y a1 m1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.49 pd=7.3 ps=3.94 $ stacked two high, drives the output stage
xn2 m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
xn3 y a2 m2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.49 pd=7.3 ps=3.94
xn4 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
xp1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=10.66 ps=5.62 $ 1.5:1 over the stacked nfets
xp2 pm b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=10.66 ps=5.62
xp3 y a2 pm vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.62 ps=10.66
xp4 y b2 pm vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.62 ps=10.66
.ends dfe_select_aoi22

* y = a nand b, the serialiser's latch, which drives two output gates
.subckt dfe_select_nand2x a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=0.97 pd=14.02 ps=7.3 $ stacked two high
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.97 as=1.95 pd=7.3 ps=14.02
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
.ends dfe_select_nand2x

* FLOP ON THE FALLING EDGE
* q follows d, qn is its complement one stage later, and mb is the master's complement of d
.subckt dfe_select_dffn d ck q qn mb vdd vss
xckb ck ckb vdd vss dfe_select_inv2
xtm d m ck ckb vdd vss dfe_select_tg2
xim m mb vdd vss dfe_select_inv2
xfm mb mf vdd vss dfe_select_invw
xtfm mf m ckb ck vdd vss dfe_select_tg
xts mb s ckb ck vdd vss dfe_select_tg2
xis s x vdd vss dfe_select_inv
xfs x sf vdd vss dfe_select_invw
xtfs sf s ck ckb vdd vss dfe_select_tg
xq s q vdd vss dfe_select_inv2
xqn x qn vdd vss dfe_select_inv2
.ends dfe_select_dffn

.subckt dfe_select vdd vss clk0 clk180 ep em op om err cal_force0 cal_force1 cal_force2 cal_force3
+ d_even d_odd d_full d_full_b err_r

* CALIBRATION FORCES
xf0 cal_force0 cf0b vdd vss dfe_select_inv
xf1 cal_force1 cf1b vdd vss dfe_select_inv
xf2 cal_force2 cf2b vdd vss dfe_select_inv
xf3 cal_force3 cf3b vdd vss dfe_select_inv

* EVEN SELECT
* sel_e = cal_force0 | (!cal_force1 & d_odd_r). Each polarity comes from its own flop output, so neither
* waits for an inverter.
xse cal_force1 odd_n cf0b sel_e vdd vss dfe_select_oai21
xseb odd cf1b cal_force0 sel_e_b vdd vss dfe_select_aoi21
xtep ep even_sel sel_e sel_e_b vdd vss dfe_select_tg2
xtem em even_sel sel_e_b sel_e vdd vss dfe_select_tg2

* ODD SELECT
* sel_o takes d_even from the even flop's master, which holds it from the slicer's decision until the next
* one. The odd phase then need not wait for clk0 falling, so clk180 may lead its place by the full fine
* range. The even select keeps the odd flop's output, because the odd master would pass the odd branch
* outputs while sel_o moves.
xime even_mb even_m vdd vss dfe_select_inv
xso cal_force3 even_mb cf2b sel_o vdd vss dfe_select_oai21
xsob even_m cf3b cal_force2 sel_o_b vdd vss dfe_select_aoi21
xtop op odd_sel sel_o sel_o_b vdd vss dfe_select_tg2
xtom om odd_sel sel_o_b sel_o vdd vss dfe_select_tg2

* RETIMERS
* The data and error flops are alike, and each port takes the flop's qn through one inverter.
xre even_sel clk0 even even_n even_mb vdd vss dfe_select_dffn
xro odd_sel clk180 odd odd_n odd_mb vdd vss dfe_select_dffn
xrx err clk0 err_q err_n err_mb vdd vss dfe_select_dffn
xoe even_n d_even vdd vss dfe_select_inv2
xoo odd_n d_odd vdd vss dfe_select_inv2
xox err_n err_r vdd vss dfe_select_inv2
cw_d_even d_even vss 15f $ wire, est.
cw_d_odd d_odd vss 15f $ wire, est.
cw_err_r err_r vss 15f $ wire, est.
cw_sel_e sel_e vss 3f $ wire, est.
cw_sel_o sel_o vss 3f $ wire, est.

* SERIALISER
* d_full takes each phase's selected decision from a delayed copy of that phase's own clock edge, when the
* decision has just become valid, instead of half a UI later. The delay is a chain of the same gates,
* which follows the slicer and the select over the corners to within a gate (slicer_timing and
* dfe_select_timing at every corner). A pulse from each phase's delayed edge sets a latch, so a skew
* between the trimmed phases moves only that phase's window.
xd0_1 clk0 e0_1 vdd vss dfe_select_inv
xd0_2 e0_1 e0_2 vdd vss dfe_select_inv
xd0_3 e0_2 e0_3 vdd vss dfe_select_inv
xd0_4 e0_3 e0_4 vdd vss dfe_select_inv
xd0_5 e0_4 e0_5 vdd vss dfe_select_inv
xd0_6 e0_5 e0_6 vdd vss dfe_select_inv
xd0_7 e0_6 e0_7 vdd vss dfe_select_inv
xd0_8 e0_7 e0_8 vdd vss dfe_select_inv
xd0_9 e0_8 e0_9 vdd vss dfe_select_inv
xd0_10 e0_9 e0_10 vdd vss dfe_select_inv
xd0_11 e0_10 e0_11 vdd vss dfe_select_inv
xd0_12 e0_11 e0_12 vdd vss dfe_select_inv
xd0_13 e0_12 e0_13 vdd vss dfe_select_inv
xp0 e0_8 e0_13 pulse0_b vdd vss dfe_select_nand2
xd1_1 clk180 e1_1 vdd vss dfe_select_inv
xd1_2 e1_1 e1_2 vdd vss dfe_select_inv
xd1_3 e1_2 e1_3 vdd vss dfe_select_inv
xd1_4 e1_3 e1_4 vdd vss dfe_select_inv
xd1_5 e1_4 e1_5 vdd vss dfe_select_inv
xd1_6 e1_5 e1_6 vdd vss dfe_select_inv
xd1_7 e1_6 e1_7 vdd vss dfe_select_inv
xd1_8 e1_7 e1_8 vdd vss dfe_select_inv
xd1_9 e1_8 e1_9 vdd vss dfe_select_inv
xd1_10 e1_9 e1_10 vdd vss dfe_select_inv
xd1_11 e1_10 e1_11 vdd vss dfe_select_inv
xd1_12 e1_11 e1_12 vdd vss dfe_select_inv
xd1_13 e1_12 e1_13 vdd vss dfe_select_inv
xp1 e1_8 e1_13 pulse1_b vdd vss dfe_select_nand2
xsl pulse0_b hold_b hold vdd vss dfe_select_nand2x ; hold high from the even pulse to the odd pulse
xslb pulse1_b hold hold_b vdd vss dfe_select_nand2x

* The output stage is an AND-OR gate on the latch's two outputs and a driver for the tail DAC. While both
* latch outputs are high for a moment, an output can only take its new value early or hold its old one,
* never glitch.
xbe1 even_sel even_a vdd vss dfe_select_inv
xbo1 odd_sel odd_a vdd vss dfe_select_inv
xof even_sel hold odd_sel hold_b full_n vdd vss dfe_select_aoi22
xob even_a hold odd_a hold_b full_p vdd vss dfe_select_aoi22
xdf full_n d_full vdd vss dfe_select_inv4
xdb full_p d_full_b vdd vss dfe_select_inv4
cw_d_full d_full vss 10f $ wire, est.
cw_d_full_b d_full_b vss 10f $ wire, est.
.ends dfe_select
