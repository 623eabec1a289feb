dfe_select_dr10: slicers, dfe_select and strobe_rx at the largest fine-code difference between the phases
.param late=1
.param dly=0

* SUPPLIES
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vgnd vss 0 0
iib ibias vss 20u

* STROBE
* POD levels, 0.49 to 1.0 VDDQ, from about 25 ohm into the attenuator cell that the lane puts on each leg.
vt st vss pulse({0.49*vddq} {vddq} 2n 100p 100p 525p 1250p)
vc sc vss pulse({vddq} {0.49*vddq} 2n 100p 100p 525p 1250p)
xrt st pad_t vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xrc sc pad_c vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xatt_t pad_t dqs_t vdd vss vss attenuator
xatt_c pad_c dqs_c vdd vss vss attenuator

* FINE CODES
* late=1 puts fine_odd at 31 and fine_even at 0, so clk180 trails its ideal place.
vfe fe vss {vdd*(1-late)}
vfo fo vss {vdd*late}
xstrobe dqs_t dqs_c vss vss vss vss fe fe fe fe fe fo fo fo fo fo clk0 clk180 vdd vddq vss ibias strobe_rx
cw_clk0 clk0 vss 30f $ wire, est.
cw_clk180 clk180 vss 25f $ wire, est.

* SUMMING NODE
* Cursor 30 mV and first post-cursor 48 mV, so only the branch that the previous bit picks is right. The
* data follow the strobe receiver's own latency: a first run finds a settled clk0 edge, and dly moves every
* bit by the distance from that edge to the one the sources were laid against.
vdly dly vss {dly}
vdp dp_src vss pwl(0 0.4650
+ {12372p+dly} 0.4650 {12432p+dly} 0.4590
+ {12998p+dly} 0.4590 {13058p+dly} 0.4410
+ {13622p+dly} 0.4410 {13682p+dly} 0.4890
+ {15497p+dly} 0.4890 {15557p+dly} 0.4590
+ {16122p+dly} 0.4590 {16182p+dly} 0.4410
+ {16748p+dly} 0.4410 {16807p+dly} 0.4890
+ {17372p+dly} 0.4890 {17432p+dly} 0.4590
+ {17998p+dly} 0.4590 {18057p+dly} 0.4110
+ {19247p+dly} 0.4110 {19307p+dly} 0.4410
+ {19872p+dly} 0.4410 {19932p+dly} 0.4890
+ {20498p+dly} 0.4890 {20557p+dly} 0.4590
+ {21122p+dly} 0.4590 {21182p+dly} 0.4410
+ {21747p+dly} 0.4410 {21807p+dly} 0.4590
+ {22372p+dly} 0.4590 {22432p+dly} 0.4110
+ {22997p+dly} 0.4110 {23057p+dly} 0.4410
+ {23622p+dly} 0.4410 {23682p+dly} 0.4590
+ {24248p+dly} 0.4590 {24307p+dly} 0.4410
+ {24872p+dly} 0.4410 {24932p+dly} 0.4890
+ {26122p+dly} 0.4890 {26182p+dly} 0.4590
+ {26748p+dly} 0.4590 {26807p+dly} 0.4410
+ {27372p+dly} 0.4410 {27432p+dly} 0.4890
+ {28622p+dly} 0.4890 {28682p+dly} 0.4590
+ {29247p+dly} 0.4590 {29307p+dly} 0.4110
+ {29872p+dly} 0.4110 {29932p+dly} 0.4410
+ {30498p+dly} 0.4410 {30558p+dly} 0.4890
+ {31122p+dly} 0.4890 {31182p+dly} 0.4590
+ {31748p+dly} 0.4590 {31808p+dly} 0.4110
+ {32372p+dly} 0.4110 {32433p+dly} 0.4410
+ {32998p+dly} 0.4410 {33058p+dly} 0.4590
+ {33622p+dly} 0.4590 {33683p+dly} 0.4410
+ {34247p+dly} 0.4410 {34308p+dly} 0.4590
+ {34872p+dly} 0.4590 {34932p+dly} 0.4410
+ {35498p+dly} 0.4410 {35558p+dly} 0.4590
+ {36122p+dly} 0.4590 {36182p+dly} 0.4410
+ {36748p+dly} 0.4410 {36808p+dly} 0.4890
+ {40497p+dly} 0.4890 {40558p+dly} 0.4590
+ {41122p+dly} 0.4590 {41182p+dly} 0.4110)
vdn dn_src vss pwl(0 0.4350
+ {12372p+dly} 0.4350 {12432p+dly} 0.4410
+ {12998p+dly} 0.4410 {13058p+dly} 0.4590
+ {13622p+dly} 0.4590 {13682p+dly} 0.4110
+ {15497p+dly} 0.4110 {15557p+dly} 0.4410
+ {16122p+dly} 0.4410 {16182p+dly} 0.4590
+ {16748p+dly} 0.4590 {16807p+dly} 0.4110
+ {17372p+dly} 0.4110 {17432p+dly} 0.4410
+ {17998p+dly} 0.4410 {18057p+dly} 0.4890
+ {19247p+dly} 0.4890 {19307p+dly} 0.4590
+ {19872p+dly} 0.4590 {19932p+dly} 0.4110
+ {20498p+dly} 0.4110 {20557p+dly} 0.4410
+ {21122p+dly} 0.4410 {21182p+dly} 0.4590
+ {21747p+dly} 0.4590 {21807p+dly} 0.4410
+ {22372p+dly} 0.4410 {22432p+dly} 0.4890
+ {22997p+dly} 0.4890 {23057p+dly} 0.4590
+ {23622p+dly} 0.4590 {23682p+dly} 0.4410
+ {24248p+dly} 0.4410 {24307p+dly} 0.4590
+ {24872p+dly} 0.4590 {24932p+dly} 0.4110
+ {26122p+dly} 0.4110 {26182p+dly} 0.4410
+ {26748p+dly} 0.4410 {26807p+dly} 0.4590
+ {27372p+dly} 0.4590 {27432p+dly} 0.4110
+ {28622p+dly} 0.4110 {28682p+dly} 0.4410
+ {29247p+dly} 0.4410 {29307p+dly} 0.4890
+ {29872p+dly} 0.4890 {29932p+dly} 0.4590
+ {30498p+dly} 0.4590 {30558p+dly} 0.4110
+ {31122p+dly} 0.4110 {31182p+dly} 0.4410
+ {31748p+dly} 0.4410 {31808p+dly} 0.4890
+ {32372p+dly} 0.4890 {32433p+dly} 0.4590
+ {32998p+dly} 0.4590 {33058p+dly} 0.4410
+ {33622p+dly} 0.4410 {33683p+dly} 0.4590
+ {34247p+dly} 0.4590 {34308p+dly} 0.4410
+ {34872p+dly} 0.4410 {34932p+dly} 0.4590
+ {35498p+dly} 0.4590 {35558p+dly} 0.4410
+ {36122p+dly} 0.4410 {36182p+dly} 0.4590
+ {36748p+dly} 0.4590 {36808p+dly} 0.4110
+ {40497p+dly} 0.4110 {40558p+dly} 0.4410
+ {41122p+dly} 0.4410 {41182p+dly} 0.4890)


xrdp dp_src sum_p vss sky130_fd_pr__res_high_po w=1.41 l=1.41
xrdn dn_src sum_n vss sky130_fd_pr__res_high_po w=1.41 l=1.41
cw_sum_p sum_p vss 25f $ wire, est.
cw_sum_n sum_n vss 25f $ wire, est.

* THRESHOLDS
vh1p h1p_src vss 0.474
vh1n h1n_src vss 0.426
vcm cm_src vss 0.45
xrhp h1p_src h1p vss sky130_fd_pr__res_high_po w=1.41 l=1.41
xrhn h1n_src h1n vss sky130_fd_pr__res_high_po w=1.41 l=1.41
xrcm cm_src cm vss sky130_fd_pr__res_high_po w=1.41 l=1.41
cw_h1p h1p vss 50f $ thr_dac decoupling stands in
cw_h1n h1n vss 50f $ thr_dac decoupling stands in
cw_cm cm vss 50f $ thr_dac decoupling stands in

* SLICERS
* The error slicer's threshold is zero, so its decision is the previous bit.
vtrim t5 vss {vdd}
xs_ep sum_p sum_n h1p h1n clk0 ep ep_b vdd vss vss vss vss vss vss t5 slicer
xs_em sum_p sum_n h1n h1p clk0 em em_b vdd vss vss vss vss vss vss t5 slicer
xs_op sum_p sum_n h1p h1n clk180 op op_b vdd vss vss vss vss vss vss t5 slicer
xs_om sum_p sum_n h1n h1p clk180 om om_b vdd vss vss vss vss vss vss t5 slicer
xs_err sum_p sum_n cm cm clk0 err err_b vdd vss vss vss vss vss vss t5 slicer

* SELECT AND SERIALISER
xsel vdd vss clk0 clk180 ep em op om err vss vss vss vss d_even d_odd d_full d_full_b err_r dfe_select
cw_dac_p d_full vss 30f $ tail DAC gate and wire, est.
cw_dac_n d_full_b vss 30f $ tail DAC gate and wire, est.
cw_dm_even d_even vss 3f $ demux input, est.
cw_dm_odd d_odd vss 3f $ demux input, est.
cw_dm_err err_r vss 3f $ demux input, est.
xdiv clk0 clk180 clk400 clk200 vdd vss clkdiv

.control
set wr_singlescale
set wr_vecnames
save v(clk0) v(vdd)
tran 10p 14n
let half = v(vdd)[0]/2
meas tran edge when v(clk0)=half rise=1 td=11.3n
let shift = edge - 12n
alterparam dly = $&shift
reset
save v(vdd) v(dly) v(clk0) v(clk180) v(ep) v(em) v(op) v(om) v(err) v(xsel.even_sel) v(xsel.odd_sel) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b)
tran 5p 45n 0 10p
wrdata dfe_select_dr10.txt v(vdd) v(dly) v(clk0) v(clk180) v(ep) v(em) v(op) v(om) v(err) v(xsel.even_sel) v(xsel.odd_sel) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b)
.endc
