dfe_select_dr10: slicers, dfe_select and strobe_rx at the largest fine-code difference between the phases
.param late=1

* SUPPLIES
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vgnd vss 0 0
iib ibias vss 20u

* STROBE
* Attenuated POD levels, 0.49 to 1.0 VDDQ at the pad, through about 1 kohm.
vt st vss pulse({0.147*vddq} {0.3*vddq} 2n 100p 100p 525p 1250p)
vc sc vss pulse({0.3*vddq} {0.147*vddq} 2n 100p 100p 525p 1250p)
xrt st dqs_t vss sky130_fd_pr__res_high_po w=0.69 l=1.38
xrc sc dqs_c vss sky130_fd_pr__res_high_po w=0.69 l=1.38
cw_dqs_t dqs_t vss 15f $ wire, est.
cw_dqs_c dqs_c vss 15f $ wire, est.

* FINE CODES
* late=1 puts fine_odd at 31 and fine_even at 0, so clk180 trails its ideal place.
vfe fe vss {vdd*(1-late)}
vfo fo vss {vdd*late}
xstrobe dqs_t dqs_c vss vss vss vss fe fe fe fe fe fo fo fo fo fo clk0 clk180 vdd vddq vss ibias strobe_rx
cw_clk0 clk0 vss 30f $ wire, est.
cw_clk180 clk180 vss 25f $ wire, est.

* SUMMING NODE
* Cursor 30 mV and first post-cursor 48 mV, so only the branch that the previous bit picks is right.
vdp dp_src vss pwl(0 0.4650
+ 7226p 0.4650 7286p 0.4590
+ 7851p 0.4590 7911p 0.4410
+ 8476p 0.4410 8536p 0.4890
+ 10351p 0.4890 10411p 0.4590
+ 10976p 0.4590 11036p 0.4410
+ 11601p 0.4410 11661p 0.4890
+ 12226p 0.4890 12286p 0.4590
+ 12851p 0.4590 12911p 0.4110
+ 14101p 0.4110 14161p 0.4410
+ 14726p 0.4410 14786p 0.4890
+ 15351p 0.4890 15411p 0.4590
+ 15976p 0.4590 16036p 0.4410
+ 16601p 0.4410 16661p 0.4590
+ 17226p 0.4590 17286p 0.4110
+ 17851p 0.4110 17911p 0.4410
+ 18476p 0.4410 18536p 0.4590
+ 19101p 0.4590 19161p 0.4410
+ 19726p 0.4410 19786p 0.4890
+ 20976p 0.4890 21036p 0.4590
+ 21601p 0.4590 21661p 0.4410
+ 22226p 0.4410 22286p 0.4890
+ 23476p 0.4890 23536p 0.4590
+ 24101p 0.4590 24161p 0.4110
+ 24726p 0.4110 24786p 0.4410
+ 25351p 0.4410 25411p 0.4890
+ 25976p 0.4890 26036p 0.4590
+ 26601p 0.4590 26661p 0.4110
+ 27226p 0.4110 27286p 0.4410
+ 27851p 0.4410 27911p 0.4590
+ 28476p 0.4590 28536p 0.4410
+ 29101p 0.4410 29161p 0.4590
+ 29726p 0.4590 29786p 0.4410
+ 30351p 0.4410 30411p 0.4590
+ 30976p 0.4590 31036p 0.4410
+ 31601p 0.4410 31661p 0.4890
+ 35351p 0.4890 35411p 0.4590
+ 35976p 0.4590 36036p 0.4110)
vdn dn_src vss pwl(0 0.4350
+ 7226p 0.4350 7286p 0.4410
+ 7851p 0.4410 7911p 0.4590
+ 8476p 0.4590 8536p 0.4110
+ 10351p 0.4110 10411p 0.4410
+ 10976p 0.4410 11036p 0.4590
+ 11601p 0.4590 11661p 0.4110
+ 12226p 0.4110 12286p 0.4410
+ 12851p 0.4410 12911p 0.4890
+ 14101p 0.4890 14161p 0.4590
+ 14726p 0.4590 14786p 0.4110
+ 15351p 0.4110 15411p 0.4410
+ 15976p 0.4410 16036p 0.4590
+ 16601p 0.4590 16661p 0.4410
+ 17226p 0.4410 17286p 0.4890
+ 17851p 0.4890 17911p 0.4590
+ 18476p 0.4590 18536p 0.4410
+ 19101p 0.4410 19161p 0.4590
+ 19726p 0.4590 19786p 0.4110
+ 20976p 0.4110 21036p 0.4410
+ 21601p 0.4410 21661p 0.4590
+ 22226p 0.4590 22286p 0.4110
+ 23476p 0.4110 23536p 0.4410
+ 24101p 0.4410 24161p 0.4890
+ 24726p 0.4890 24786p 0.4590
+ 25351p 0.4590 25411p 0.4110
+ 25976p 0.4110 26036p 0.4410
+ 26601p 0.4410 26661p 0.4890
+ 27226p 0.4890 27286p 0.4590
+ 27851p 0.4590 27911p 0.4410
+ 28476p 0.4410 28536p 0.4590
+ 29101p 0.4590 29161p 0.4410
+ 29726p 0.4410 29786p 0.4590
+ 30351p 0.4590 30411p 0.4410
+ 30976p 0.4410 31036p 0.4590
+ 31601p 0.4590 31661p 0.4110
+ 35351p 0.4110 35411p 0.4410
+ 35976p 0.4410 36036p 0.4890)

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

.tran 5p 38n 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk0) v(clk180) v(ep) v(em) v(op) v(om) v(err) v(xsel.even_sel_n) v(xsel.odd_sel_n) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b)
run
wrdata dfe_select_dr10.txt v(vdd) v(clk0) v(clk180) v(ep) v(em) v(op) v(om) v(err) v(xsel.even_sel_n) v(xsel.odd_sel_n) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b)
.endc
