* GATES
.subckt demux_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min, local loads only
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2:1 for equal edges
.ends demux_inv

.subckt demux_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a port and its wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 2:1
.ends demux_inv2

.subckt demux_invw a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch keeper, minimum
.ends demux_invw

.subckt demux_tg a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ passes the high level with the nfet
.ends demux_tg

* y = (a1 | a2) nand b, the forced select
* FLOP ON THE RISING EDGE OF cp
* cn is the local complement of cp, shared by every flop on that clock.
.subckt demux_dff d cp cn q vdd vss
xtm d m cn cp vdd vss demux_tg
xim m mb vdd vss demux_inv
xfm mb mf vdd vss demux_invw
xtfm mf m cp cn vdd vss demux_tg
xts mb s cp cn vdd vss demux_tg
xis s x vdd vss demux_inv
xfs x sf vdd vss demux_invw
xtfs sf s cn cp vdd vss demux_tg
xq s q vdd vss demux_inv
.ends demux_dff

* LATCH, OPEN WHILE en IS HIGH
.subckt demux_latch d en enb q vdd vss
xt d m en enb vdd vss demux_tg
xi m mb vdd vss demux_inv
xf mb mf vdd vss demux_invw
xtf mf m enb en vdd vss demux_tg
xq mb q vdd vss demux_inv
.ends demux_latch

.subckt demux d clk_half clk_quarter q0 q1 q2 q3 vdd vss

* LOCAL CLOCKS
xh1 clk_half hb vdd vss demux_inv
xh2 hb h vdd vss demux_inv
xq1 clk_quarter qb vdd vss demux_inv
xq2 qb qt vdd vss demux_inv

* 1:2 ON BOTH EDGES OF clk_half
* The rising-edge half goes through a latch so both halves change on the falling edge, away from the
* clk_quarter edges that follow clk_half rising.
xdi d di vdd vss demux_inv
xfa di h hb a_n vdd vss demux_dff
xla a_n hb h a vdd vss demux_latch
xfb di hb h b vdd vss demux_dff

* 1:2 ON BOTH EDGES OF clk_quarter
xa0 a qt qb a0 vdd vss demux_dff
xb0 b qt qb b0 vdd vss demux_dff
xa2 a qb qt a2 vdd vss demux_dff
xb2 b qb qt b2 vdd vss demux_dff

* WORD RETIME ON clk_quarter RISING
xr0 a0 qt qb r0 vdd vss demux_dff
xr1 b0 qt qb r1 vdd vss demux_dff
xr2 a2 qt qb r2 vdd vss demux_dff
xr3 b2 qt qb r3 vdd vss demux_dff
xo0 r0 q0 vdd vss demux_inv2
xo1 r1 q1 vdd vss demux_inv2
xo2 r2 q2 vdd vss demux_inv2
xo3 r3 q3 vdd vss demux_inv2
cw_q0 q0 vss 20f $ wire, est. to the byte logic
cw_q1 q1 vss 20f $ wire, est.
cw_q2 q2 vss 20f $ wire, est.
cw_q3 q3 vss 20f $ wire, est.
.ends demux
