* GATES
.subckt clkdiv_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min, local loads only
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2:1 for equal edges
.ends clkdiv_inv

.subckt clkdiv_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a port and its wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 2:1
.ends clkdiv_inv2

.subckt clkdiv_invw a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
.ends clkdiv_invw

.subckt clkdiv_tg a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ passes the high level with the nfet
.ends clkdiv_tg

* y = (a1 | a2) nand b, the forced select
* FLOP ON THE RISING EDGE
.subckt clkdiv_dff d ck q qn vdd vss
xckb ck ckb vdd vss clkdiv_inv
xtm d m ckb ck vdd vss clkdiv_tg
xim m mb vdd vss clkdiv_inv
xfm mb mf vdd vss clkdiv_invw
xtfm mf m ck ckb vdd vss clkdiv_tg
xts mb s ck ckb vdd vss clkdiv_tg
xis s x vdd vss clkdiv_inv
xfs x sf vdd vss clkdiv_invw
xtfs sf s ckb ck vdd vss clkdiv_tg
xq s q vdd vss clkdiv_inv
xqn x qn vdd vss clkdiv_inv
.ends clkdiv_dff

.subckt clkdiv clk0 clk180 clk400 clk200 vdd vss

* INPUT BUFFER
* d_odd moves just after clk0 rises and d_even just after clk0 falls. Two stages more than the buffer
* needs put the 400 MHz edges a little past the middle at tt. d_odd also carries the skew of the odd
* phase's trim, and d_even does not, so the spare margin goes to d_odd.
xi1 clk0 c1 vdd vss clkdiv_inv
xi2 c1 c2 vdd vss clkdiv_inv
xi3 c2 c3 vdd vss clkdiv_inv
xi4 c3 ck vdd vss clkdiv_inv

* DIVIDERS
xd2 q400_n ck q400 q400_n vdd vss clkdiv_dff
xd4 q200_n q400 q200 q200_n vdd vss clkdiv_dff

* OUTPUT BUFFERS
xb1 q400 b400 vdd vss clkdiv_inv
xb2 b400 clk400 vdd vss clkdiv_inv2
xb3 q200 b200 vdd vss clkdiv_inv
xb4 b200 clk200 vdd vss clkdiv_inv2
cw_clk400 clk400 vss 20f $ wire, est.
cw_clk200 clk200 vss 30f $ wire, est. three demultiplexers and the logic
.ends clkdiv
