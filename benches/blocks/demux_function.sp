demux_function: three 1:4 demultiplexers and the dividers behind dfe_select at 1.6 Gb/s
.param skew180=0

* SUPPLIES
vdm vdd 0 {vdd}
vtb vdd_tb 0 {vdd}
vgnd vss 0 0

* DRIVERS
.subckt tb_drive a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tb_drive
.subckt tb_clock a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tb_clock

* CLOCKS
vc0 c0_src vss pulse(0 {vdd} 2n 40p 40p 585p 1250p)
vc180 c180_src vss pulse(0 {vdd} {2n+625p+skew180} 40p 40p 585p 1250p)
xc0a c0_src c0_i vdd_tb vss tb_drive
xc0b c0_i clk0 vdd_tb vss tb_clock
xc1a c180_src c180_i vdd_tb vss tb_drive
xc1b c180_i clk180 vdd_tb vss tb_clock
cw_clk0 clk0 vss 30f $ wire, est. three slicer clock inputs and the route
cw_clk180 clk180 vss 25f $ wire, est. two slicer clock inputs and the route

* DECISIONS
* Both branches of each phase carry the same bit, so dfe_select only retimes them.
veven even_src vss pwl(0 {vdd*0}
+ 6030p {vdd*0} 6070p {vdd*1}
+ 7280p {vdd*1} 7320p {vdd*0}
+ 9780p {vdd*0} 9820p {vdd*1}
+ 11030p {vdd*1} 11070p {vdd*0}
+ 13530p {vdd*0} 13570p {vdd*1}
+ 16030p {vdd*1} 16070p {vdd*0}
+ 17280p {vdd*0} 17320p {vdd*1}
+ 19780p {vdd*1} 19820p {vdd*0}
+ 21030p {vdd*0} 21070p {vdd*1}
+ 22280p {vdd*1} 22320p {vdd*0}
+ 23530p {vdd*0} 23570p {vdd*1}
+ 26030p {vdd*1} 26070p {vdd*0}
+ 27280p {vdd*0} 27320p {vdd*1}
+ 32280p {vdd*1} 32320p {vdd*0}
+ 33530p {vdd*0} 33570p {vdd*1}
+ 36030p {vdd*1} 36070p {vdd*0}
+ 39780p {vdd*0} 39820p {vdd*1}
+ 42280p {vdd*1} 42320p {vdd*0}
+ 43530p {vdd*0} 43570p {vdd*1}
+ 44780p {vdd*1} 44820p {vdd*0}
+ 47280p {vdd*0} 47320p {vdd*1}
+ 48530p {vdd*1} 48570p {vdd*0}
+ 49780p {vdd*0} 49820p {vdd*1}
+ 53530p {vdd*1} 53570p {vdd*0}
+ 54780p {vdd*0} 54820p {vdd*1}
+ 58530p {vdd*1} 58570p {vdd*0}
+ 61030p {vdd*0} 61070p {vdd*1})
vodd odd_src vss pwl(0 {vdd*0}
+ 10405p {vdd*0} 10445p {vdd*1}
+ 11655p {vdd*1} 11695p {vdd*0}
+ 17905p {vdd*0} 17945p {vdd*1}
+ 20405p {vdd*1} 20445p {vdd*0}
+ 25405p {vdd*0} 25445p {vdd*1}
+ 26655p {vdd*1} 26695p {vdd*0}
+ 27905p {vdd*0} 27945p {vdd*1}
+ 29155p {vdd*1} 29195p {vdd*0}
+ 32905p {vdd*0} 32945p {vdd*1}
+ 37905p {vdd*1} 37945p {vdd*0}
+ 40405p {vdd*0} 40445p {vdd*1}
+ 41655p {vdd*1} 41695p {vdd*0}
+ 45405p {vdd*0} 45445p {vdd*1}
+ 46655p {vdd*1} 46695p {vdd*0}
+ 47905p {vdd*0} 47945p {vdd*1}
+ 50405p {vdd*1} 50445p {vdd*0}
+ 52905p {vdd*0} 52945p {vdd*1}
+ 56655p {vdd*1} 56695p {vdd*0}
+ 57905p {vdd*0} 57945p {vdd*1}
+ 59155p {vdd*1} 59195p {vdd*0}
+ 60405p {vdd*0} 60445p {vdd*1}
+ 61655p {vdd*1} 61695p {vdd*0})
verr err_src vss pwl(0 {vdd*1}
+ 4780p {vdd*1} 4820p {vdd*0}
+ 6030p {vdd*0} 6070p {vdd*1}
+ 7280p {vdd*1} 7320p {vdd*0}
+ 8530p {vdd*0} 8570p {vdd*1}
+ 11030p {vdd*1} 11070p {vdd*0}
+ 12280p {vdd*0} 12320p {vdd*1}
+ 13530p {vdd*1} 13570p {vdd*0}
+ 17280p {vdd*0} 17320p {vdd*1}
+ 18530p {vdd*1} 18570p {vdd*0}
+ 26030p {vdd*0} 26070p {vdd*1}
+ 27280p {vdd*1} 27320p {vdd*0}
+ 28530p {vdd*0} 28570p {vdd*1}
+ 31030p {vdd*1} 31070p {vdd*0}
+ 36030p {vdd*0} 36070p {vdd*1}
+ 37280p {vdd*1} 37320p {vdd*0}
+ 38530p {vdd*0} 38570p {vdd*1}
+ 42280p {vdd*1} 42320p {vdd*0}
+ 44780p {vdd*0} 44820p {vdd*1}
+ 46030p {vdd*1} 46070p {vdd*0}
+ 47280p {vdd*0} 47320p {vdd*1}
+ 51030p {vdd*1} 51070p {vdd*0}
+ 52280p {vdd*0} 52320p {vdd*1}
+ 56030p {vdd*1} 56070p {vdd*0}
+ 58530p {vdd*0} 58570p {vdd*1}
+ 59780p {vdd*1} 59820p {vdd*0})

xea even_src even_i vdd_tb vss tb_drive
xeb even_i even vdd_tb vss tb_drive
xoa odd_src odd_i vdd_tb vss tb_drive
xob odd_i odd vdd_tb vss tb_drive
xra err_src err_i vdd_tb vss tb_drive
xrb err_i err vdd_tb vss tb_drive
xsel vdd_tb vss clk0 clk180 even even odd odd err vss vss vss vss d_even d_odd d_full d_full_b err_r dfe_select
cw_full_p d_full vss 30f $ tail DAC gate and wire, est.
cw_full_n d_full_b vss 30f $ tail DAC gate and wire, est.

* DEVICES UNDER TEST
xdiv clk0 clk180 clk400 clk200 vdd vss clkdiv
xdm_even d_even clk400 clk200 qe0 qe1 qe2 qe3 vdd vss demux
xdm_odd d_odd clk400 clk200 qo0 qo1 qo2 qo3 vdd vss demux
xdm_err err_r clk400 clk200 qx0 qx1 qx2 qx3 vdd vss demux

.tran 5p 64n 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk0) v(clk180) v(clk400) v(clk200) v(d_even) v(d_odd) v(err_r) v(xdm_even.h) v(xdm_even.hb) v(qe0) v(qe1) v(qe2) v(qe3) v(xdm_odd.h) v(xdm_odd.hb) v(qo0) v(qo1) v(qo2) v(qo3) v(xdm_err.h) v(xdm_err.hb) v(qx0) v(qx1) v(qx2) v(qx3) vdm#branch
run
wrdata demux_function.txt v(vdd) v(clk0) v(clk180) v(clk400) v(clk200) v(d_even) v(d_odd) v(err_r) v(xdm_even.h) v(xdm_even.hb) v(qe0) v(qe1) v(qe2) v(qe3) v(xdm_odd.h) v(xdm_odd.hb) v(qo0) v(qo1) v(qo2) v(qo3) v(xdm_err.h) v(xdm_err.hb) v(qx0) v(qx1) v(qx2) v(qx3) i(vdm)
.endc
