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

* FLOP ON THE FALLING EDGE
* q follows d, qn is its complement one stage later
.subckt dfe_select_dffn d ck q qn vdd vss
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
xiep ep ep_b vdd vss dfe_select_inv2
xiem em em_b vdd vss dfe_select_inv2
xtep ep_b even_sel_n sel_e sel_e_b vdd vss dfe_select_tg2
xtem em_b even_sel_n sel_e_b sel_e vdd vss dfe_select_tg2

* ODD SELECT
xso cal_force3 even_n cf2b sel_o vdd vss dfe_select_oai21
xsob even cf3b cal_force2 sel_o_b vdd vss dfe_select_aoi21
xiop op op_b vdd vss dfe_select_inv2
xiom om om_b vdd vss dfe_select_inv2
xtop op_b odd_sel_n sel_o sel_o_b vdd vss dfe_select_tg2
xtom om_b odd_sel_n sel_o_b sel_o vdd vss dfe_select_tg2

* RETIMERS
* The selected nodes are inverted, so each flop's q is the complement of the decision.
xre even_sel_n clk0 even_n even vdd vss dfe_select_dffn
xro odd_sel_n clk180 odd_n odd vdd vss dfe_select_dffn
xierr err err_b vdd vss dfe_select_inv
xrx err_b clk0 err_n err_p vdd vss dfe_select_dffn
xoe even_n d_even vdd vss dfe_select_inv2
xoo odd_n d_odd vdd vss dfe_select_inv2
xox err_n err_r vdd vss dfe_select_inv2
cw_d_even d_even vss 15f $ wire, est.
cw_d_odd d_odd vss 15f $ wire, est.
cw_err_r err_r vss 15f $ wire, est.
cw_sel_e sel_e vss 3f $ wire, est.
cw_sel_o sel_o vss 3f $ wire, est.

* SERIALISER
* d_full takes each phase's selected decision before its retime, and clk0 alone switches between them.
* The selected decisions are valid well before the clock edge, so d_full moves one pass gate and its buffers
* after clk0. A selected decision changes only after the other phase's flop has switched, or after the next
* slicer result, and both come later than the clk0 edge that leaves it as long as clk180 falls no more than
* about 250 ps ahead of clk0 rising.
xbe1 even_sel_n even_a vdd vss dfe_select_inv
xbe2 even_a even_b vdd vss dfe_select_inv
xbo1 odd_sel_n odd_a vdd vss dfe_select_inv
xbo2 odd_a odd_b vdd vss dfe_select_inv
xc0b clk0 c0b vdd vss dfe_select_inv2
xtfe even_a full_p c0b clk0 vdd vss dfe_select_tg2
xtfo odd_a full_p clk0 c0b vdd vss dfe_select_tg2
xtce even_b full_n c0b clk0 vdd vss dfe_select_tg2
xtco odd_b full_n clk0 c0b vdd vss dfe_select_tg2
xof1 full_p full_pb vdd vss dfe_select_inv2
xof2 full_pb d_full vdd vss dfe_select_inv4
xob1 full_n full_nb vdd vss dfe_select_inv2
xob2 full_nb d_full_b vdd vss dfe_select_inv4
* weak cross-coupled pair pulls the two edges together
xkp full_pb full_nb vdd vss dfe_select_invw
xkn full_nb full_pb vdd vss dfe_select_invw
cw_d_full d_full vss 10f $ wire, est.
cw_d_full_b d_full_b vss 10f $ wire, est.
.ends dfe_select
