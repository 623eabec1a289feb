.subckt lane dq dqs_t dqs_c vdd vddq vddq_term vss pd cal en_b
+ tc0 tc1 tc2 tc3 tc4 tc5 vr0 vr1 vr2 vr3 vr4 vr5
+ co0 co1 co2 co3 fe0 fe1 fe2 fe3 fe4 fo0 fo1 fo2 fo3 fo4
+ h0 h1 h2 h3 h4 h5 x0 x1 x2 x3 x4 x5 x6
+ a0 a1 a2 a3 a4 a5 p0 p1 p2 p3
+ tep0 tep1 tep2 tep3 tep4 tep5 tem0 tem1 tem2 tem3 tem4 tem5
+ top0 top1 top2 top3 top4 top5 tom0 tom1 tom2 tom3 tom4 tom5
+ tx0 tx1 tx2 tx3 tx4 tx5 cf0 cf1 cf2 cf3
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 qx0 qx1 qx2 qx3 clk200

* DQ FRONT END
xpad_dq dq dq_in vddq vss pad_esd
xterm_dq dq vddq_term vss en_b tc0 tc1 tc2 tc3 tc4 tc5 termination
xatt_dq dq_in dq_att vdd vss cal attenuator
xvref vddq vss vr0 vr1 vr2 vr3 vr4 vr5 vref vref_ladder
xbias vdd vss pd ib_pre ib_dac ib_pole ib_strobe bias
cw_vref vref vss 30f $ wire, est.

* SUMMING NODE
xsum dq_att vref sum_p sum_n d_full d_full_b vdd vss cal a0 a1 a2 a3 a4 a5 p0 p1 p2 p3 ib_pre ib_dac ib_pole sumnode
cw_sum_p sum_p vss 25f $ wire, est. five slicers in a row
cw_sum_n sum_n vss 25f $ wire, est.

* THRESHOLDS
xthr_h1 vdd vss h0 h1 h2 h3 h4 h5 vss h1p h1n sum_p sum_n thr_dac step=2.4m
xthr_err vdd vss x0 x1 x2 x3 x4 x5 x6 errp errn sum_p sum_n thr_dac step=4m

* SLICERS
* Swapped references give the -h1 branch.
xs_ep sum_p sum_n h1p h1n clk0 ep ep_b vdd vss tep0 tep1 tep2 tep3 tep4 tep5 slicer
xs_em sum_p sum_n h1n h1p clk0 em em_b vdd vss tem0 tem1 tem2 tem3 tem4 tem5 slicer
xs_op sum_p sum_n h1p h1n clk180 op op_b vdd vss top0 top1 top2 top3 top4 top5 slicer
xs_om sum_p sum_n h1n h1p clk180 om om_b vdd vss tom0 tom1 tom2 tom3 tom4 tom5 slicer
xs_err sum_p sum_n errp errn clk0 err err_b vdd vss tx0 tx1 tx2 tx3 tx4 tx5 slicer

* SELECT AND DEMULTIPLEXERS
xsel vdd vss clk0 clk180 ep em op om err cf0 cf1 cf2 cf3 d_even d_odd d_full d_full_b err_r dfe_select
cw_d_full d_full vss 20f $ wire, est. back to the tail DAC
cw_d_full_b d_full_b vss 20f $ wire, est.
xdiv clk0 clk180 clk400 clk200 vdd vss clkdiv
xdm_even d_even clk400 clk200 qe0 qe1 qe2 qe3 vdd vss demux
xdm_odd d_odd clk400 clk200 qo0 qo1 qo2 qo3 vdd vss demux
xdm_err err_r clk400 clk200 qx0 qx1 qx2 qx3 vdd vss demux

* STROBE
* The strobe legs keep their termination on and their attenuators' shunt legs closed, so the clock runs during
* offset calibration.
xpad_t dqs_t dqst_in vddq vss pad_esd
xterm_t dqs_t vddq_term vss vss tc0 tc1 tc2 tc3 tc4 tc5 termination
xatt_t dqst_in dqst_att vdd vss vss attenuator
xpad_c dqs_c dqsc_in vddq vss pad_esd
xterm_c dqs_c vddq_term vss vss tc0 tc1 tc2 tc3 tc4 tc5 termination
xatt_c dqsc_in dqsc_att vdd vss vss attenuator
xstrobe dqst_att dqsc_att co0 co1 co2 co3 fe0 fe1 fe2 fe3 fe4 fo0 fo1 fo2 fo3 fo4 clk0 clk180 vdd vddq vss ib_strobe strobe_rx
cw_clk0 clk0 vss 30f $ wire, est. three slicers, select, divider
cw_clk180 clk180 vss 25f $ wire, est.
.ends lane
