dfe_select_timing: speculative select, retime and serialiser at 800 MHz
.param skew180=0

* SUPPLIES
vdut vdd 0 {vdd}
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
* The odd clock can be moved against the even one by skew180.
vc0 c0_src vss pulse(0 {vdd} 2n 40p 40p 585p 1250p)
vc180 c180_src vss pulse(0 {vdd} {2n+625p+skew180} 40p 40p 585p 1250p)
xc0a c0_src c0_i vdd_tb vss tb_drive
xc0b c0_i clk0 vdd_tb vss tb_clock
xc1a c180_src c180_i vdd_tb vss tb_drive
xc1b c180_i clk180 vdd_tb vss tb_clock
xcra c0_src cr_i vdd_tb vss tb_drive
xcrb cr_i clk_rep vdd_tb vss tb_clock
cw_clk0 clk0 vss 30f $ wire, est. three slicer clock inputs and the route
cw_clk180 clk180 vss 25f $ wire, est. two slicer clock inputs and the route

* CALIBRATION FORCES
* cal_force0 and cal_force3 rise between two bits, late in the run.
vforce force_src vss pwl(0 0 {2n+39700p} 0 {2n+39740p} {vdd})
xfa force_src force_i vdd_tb vss tb_drive
xfb force_i force vdd_tb vss tb_drive

* DEVICE UNDER TEST
xdut vdd vss clk0 clk180 ep em op om err force vss vss force d_even d_odd d_full d_full_b err_r dfe_select
cw_dac_p d_full vss 10f $ tail DAC steering gate
cw_dac_n d_full_b vss 10f $ tail DAC steering gate
cw_full_p d_full vss 20f $ wire, est.
cw_full_n d_full_b vss 20f $ wire, est.

* NEXT STAGES
* The demultiplexers are in demux_function behind this cell. Here only their input inverters load the outputs.
xdiv clk0 clk180 clk400 clk200 vdd_tb vss clkdiv
cw_dm_even d_even vss 3f $ demux input, est.
cw_dm_odd d_odd vss 3f $ demux input, est.
cw_dm_err err_r vss 3f $ demux input, est.

* SLICER OUTPUTS
* Each source is inverted twice, like the clocks, so its edges reach the select at the arrival time after the clock edge.
.param arrival = {vdd < 1.75 ? 295p : (vdd < 1.85 ? 225p : 170p)}
vep ep_src vss pwl(0 {vdd*0}
+ {4520p+arrival} {vdd*0} {4560p+arrival} {vdd*1}
+ {7020p+arrival} {vdd*1} {7060p+arrival} {vdd*0}
+ {9520p+arrival} {vdd*0} {9560p+arrival} {vdd*1}
+ {10770p+arrival} {vdd*1} {10810p+arrival} {vdd*0}
+ {12020p+arrival} {vdd*0} {12060p+arrival} {vdd*1}
+ {15770p+arrival} {vdd*1} {15810p+arrival} {vdd*0}
+ {18270p+arrival} {vdd*0} {18310p+arrival} {vdd*1}
+ {19520p+arrival} {vdd*1} {19560p+arrival} {vdd*0}
+ {24520p+arrival} {vdd*0} {24560p+arrival} {vdd*1}
+ {25770p+arrival} {vdd*1} {25810p+arrival} {vdd*0}
+ {27020p+arrival} {vdd*0} {27060p+arrival} {vdd*1}
+ {29520p+arrival} {vdd*1} {29560p+arrival} {vdd*0}
+ {30770p+arrival} {vdd*0} {30810p+arrival} {vdd*1}
+ {35770p+arrival} {vdd*1} {35810p+arrival} {vdd*0}
+ {38270p+arrival} {vdd*0} {38310p+arrival} {vdd*1}
+ {42020p+arrival} {vdd*1} {42060p+arrival} {vdd*0}
+ {43270p+arrival} {vdd*0} {43310p+arrival} {vdd*1}
+ {44520p+arrival} {vdd*1} {44560p+arrival} {vdd*0}
+ {47020p+arrival} {vdd*0} {47060p+arrival} {vdd*1}
+ {48270p+arrival} {vdd*1} {48310p+arrival} {vdd*0}
+ {49520p+arrival} {vdd*0} {49560p+arrival} {vdd*1})
vem em_src vss pwl(0 {vdd*0}
+ {5770p+arrival} {vdd*0} {5810p+arrival} {vdd*1}
+ {7020p+arrival} {vdd*1} {7060p+arrival} {vdd*0}
+ {9520p+arrival} {vdd*0} {9560p+arrival} {vdd*1}
+ {12020p+arrival} {vdd*1} {12060p+arrival} {vdd*0}
+ {13270p+arrival} {vdd*0} {13310p+arrival} {vdd*1}
+ {15770p+arrival} {vdd*1} {15810p+arrival} {vdd*0}
+ {17020p+arrival} {vdd*0} {17060p+arrival} {vdd*1}
+ {22020p+arrival} {vdd*1} {22060p+arrival} {vdd*0}
+ {23270p+arrival} {vdd*0} {23310p+arrival} {vdd*1}
+ {28270p+arrival} {vdd*1} {28310p+arrival} {vdd*0}
+ {29520p+arrival} {vdd*0} {29560p+arrival} {vdd*1}
+ {32020p+arrival} {vdd*1} {32060p+arrival} {vdd*0}
+ {33270p+arrival} {vdd*0} {33310p+arrival} {vdd*1}
+ {38270p+arrival} {vdd*1} {38310p+arrival} {vdd*0}
+ {39520p+arrival} {vdd*0} {39560p+arrival} {vdd*1}
+ {42020p+arrival} {vdd*1} {42060p+arrival} {vdd*0}
+ {43270p+arrival} {vdd*0} {43310p+arrival} {vdd*1}
+ {44520p+arrival} {vdd*1} {44560p+arrival} {vdd*0}
+ {47020p+arrival} {vdd*0} {47060p+arrival} {vdd*1}
+ {48270p+arrival} {vdd*1} {48310p+arrival} {vdd*0}
+ {49520p+arrival} {vdd*0} {49560p+arrival} {vdd*1})
vop op_src vss pwl(0 {vdd*0}
+ {5145p+arrival} {vdd*0} {5185p+arrival} {vdd*1}
+ {6395p+arrival} {vdd*1} {6435p+arrival} {vdd*0}
+ {8895p+arrival} {vdd*0} {8935p+arrival} {vdd*1}
+ {11395p+arrival} {vdd*1} {11435p+arrival} {vdd*0}
+ {12645p+arrival} {vdd*0} {12685p+arrival} {vdd*1}
+ {13895p+arrival} {vdd*1} {13935p+arrival} {vdd*0}
+ {16395p+arrival} {vdd*0} {16435p+arrival} {vdd*1}
+ {20145p+arrival} {vdd*1} {20185p+arrival} {vdd*0}
+ {22645p+arrival} {vdd*0} {22685p+arrival} {vdd*1}
+ {23895p+arrival} {vdd*1} {23935p+arrival} {vdd*0}
+ {25145p+arrival} {vdd*0} {25185p+arrival} {vdd*1}
+ {28895p+arrival} {vdd*1} {28935p+arrival} {vdd*0}
+ {33895p+arrival} {vdd*0} {33935p+arrival} {vdd*1}
+ {38895p+arrival} {vdd*1} {38935p+arrival} {vdd*0}
+ {40145p+arrival} {vdd*0} {40185p+arrival} {vdd*1}
+ {41395p+arrival} {vdd*1} {41435p+arrival} {vdd*0}
+ {47645p+arrival} {vdd*0} {47685p+arrival} {vdd*1}
+ {48895p+arrival} {vdd*1} {48935p+arrival} {vdd*0})
vom om_src vss pwl(0 {vdd*0}
+ {13895p+arrival} {vdd*0} {13935p+arrival} {vdd*1}
+ {15145p+arrival} {vdd*1} {15185p+arrival} {vdd*0}
+ {17645p+arrival} {vdd*0} {17685p+arrival} {vdd*1}
+ {18895p+arrival} {vdd*1} {18935p+arrival} {vdd*0}
+ {21395p+arrival} {vdd*0} {21435p+arrival} {vdd*1}
+ {22645p+arrival} {vdd*1} {22685p+arrival} {vdd*0}
+ {23895p+arrival} {vdd*0} {23935p+arrival} {vdd*1}
+ {26395p+arrival} {vdd*1} {26435p+arrival} {vdd*0}
+ {27645p+arrival} {vdd*0} {27685p+arrival} {vdd*1}
+ {28895p+arrival} {vdd*1} {28935p+arrival} {vdd*0}
+ {30145p+arrival} {vdd*0} {30185p+arrival} {vdd*1}
+ {31395p+arrival} {vdd*1} {31435p+arrival} {vdd*0}
+ {32645p+arrival} {vdd*0} {32685p+arrival} {vdd*1}
+ {35145p+arrival} {vdd*1} {35185p+arrival} {vdd*0}
+ {36395p+arrival} {vdd*0} {36435p+arrival} {vdd*1}
+ {37645p+arrival} {vdd*1} {37685p+arrival} {vdd*0}
+ {43895p+arrival} {vdd*0} {43935p+arrival} {vdd*1}
+ {46395p+arrival} {vdd*1} {46435p+arrival} {vdd*0}
+ {47645p+arrival} {vdd*0} {47685p+arrival} {vdd*1}
+ {51395p+arrival} {vdd*1} {51435p+arrival} {vdd*0})
verr err_src vss pwl(0 {vdd*1}
+ {3270p+arrival} {vdd*1} {3310p+arrival} {vdd*0}
+ {5770p+arrival} {vdd*0} {5810p+arrival} {vdd*1}
+ {7020p+arrival} {vdd*1} {7060p+arrival} {vdd*0}
+ {8270p+arrival} {vdd*0} {8310p+arrival} {vdd*1}
+ {12020p+arrival} {vdd*1} {12060p+arrival} {vdd*0}
+ {15770p+arrival} {vdd*0} {15810p+arrival} {vdd*1}
+ {18270p+arrival} {vdd*1} {18310p+arrival} {vdd*0}
+ {23270p+arrival} {vdd*0} {23310p+arrival} {vdd*1}
+ {24520p+arrival} {vdd*1} {24560p+arrival} {vdd*0}
+ {25770p+arrival} {vdd*0} {25810p+arrival} {vdd*1}
+ {27020p+arrival} {vdd*1} {27060p+arrival} {vdd*0}
+ {32020p+arrival} {vdd*0} {32060p+arrival} {vdd*1}
+ {35770p+arrival} {vdd*1} {35810p+arrival} {vdd*0}
+ {37020p+arrival} {vdd*0} {37060p+arrival} {vdd*1}
+ {39520p+arrival} {vdd*1} {39560p+arrival} {vdd*0}
+ {40770p+arrival} {vdd*0} {40810p+arrival} {vdd*1}
+ {44520p+arrival} {vdd*1} {44560p+arrival} {vdd*0}
+ {45770p+arrival} {vdd*0} {45810p+arrival} {vdd*1}
+ {48270p+arrival} {vdd*1} {48310p+arrival} {vdd*0}
+ {49520p+arrival} {vdd*0} {49560p+arrival} {vdd*1}
+ {50770p+arrival} {vdd*1} {50810p+arrival} {vdd*0})

* SETUP REPLICAS
vr0_0 r0_0_src vss pwl(0 {vdd*1}
+ {10115p} {vdd*1} {10155p} {vdd*0})
xdr0_0a r0_0_src r0_0_i vdd_tb vss tb_drive
xdr0_0b r0_0_i r0_0_j vdd_tb vss tb_drive
xtr0_0 r0_0_j r0_0_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_0 r0_0_d clk_rep r0_0_q r0_0_qn r0_0_mb vdd_tb vss dfe_select_dffn
xlr0_0 r0_0_mb r0_0_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_0 r0_0_mb r0_0_mk vdd_tb vss dfe_select_inv
cw_r0_0 r0_0_q vss 5f $ wire, est.
vr0_1 r0_1_src vss pwl(0 {vdd*1}
+ {10085p} {vdd*1} {10125p} {vdd*0})
xdr0_1a r0_1_src r0_1_i vdd_tb vss tb_drive
xdr0_1b r0_1_i r0_1_j vdd_tb vss tb_drive
xtr0_1 r0_1_j r0_1_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_1 r0_1_d clk_rep r0_1_q r0_1_qn r0_1_mb vdd_tb vss dfe_select_dffn
xlr0_1 r0_1_mb r0_1_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_1 r0_1_mb r0_1_mk vdd_tb vss dfe_select_inv
cw_r0_1 r0_1_q vss 5f $ wire, est.
vr0_2 r0_2_src vss pwl(0 {vdd*1}
+ {10060p} {vdd*1} {10100p} {vdd*0})
xdr0_2a r0_2_src r0_2_i vdd_tb vss tb_drive
xdr0_2b r0_2_i r0_2_j vdd_tb vss tb_drive
xtr0_2 r0_2_j r0_2_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_2 r0_2_d clk_rep r0_2_q r0_2_qn r0_2_mb vdd_tb vss dfe_select_dffn
xlr0_2 r0_2_mb r0_2_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_2 r0_2_mb r0_2_mk vdd_tb vss dfe_select_inv
cw_r0_2 r0_2_q vss 5f $ wire, est.
vr0_3 r0_3_src vss pwl(0 {vdd*1}
+ {10035p} {vdd*1} {10075p} {vdd*0})
xdr0_3a r0_3_src r0_3_i vdd_tb vss tb_drive
xdr0_3b r0_3_i r0_3_j vdd_tb vss tb_drive
xtr0_3 r0_3_j r0_3_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_3 r0_3_d clk_rep r0_3_q r0_3_qn r0_3_mb vdd_tb vss dfe_select_dffn
xlr0_3 r0_3_mb r0_3_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_3 r0_3_mb r0_3_mk vdd_tb vss dfe_select_inv
cw_r0_3 r0_3_q vss 5f $ wire, est.
vr0_4 r0_4_src vss pwl(0 {vdd*1}
+ {10005p} {vdd*1} {10045p} {vdd*0})
xdr0_4a r0_4_src r0_4_i vdd_tb vss tb_drive
xdr0_4b r0_4_i r0_4_j vdd_tb vss tb_drive
xtr0_4 r0_4_j r0_4_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_4 r0_4_d clk_rep r0_4_q r0_4_qn r0_4_mb vdd_tb vss dfe_select_dffn
xlr0_4 r0_4_mb r0_4_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_4 r0_4_mb r0_4_mk vdd_tb vss dfe_select_inv
cw_r0_4 r0_4_q vss 5f $ wire, est.
vr0_5 r0_5_src vss pwl(0 {vdd*1}
+ {9965p} {vdd*1} {10005p} {vdd*0})
xdr0_5a r0_5_src r0_5_i vdd_tb vss tb_drive
xdr0_5b r0_5_i r0_5_j vdd_tb vss tb_drive
xtr0_5 r0_5_j r0_5_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_5 r0_5_d clk_rep r0_5_q r0_5_qn r0_5_mb vdd_tb vss dfe_select_dffn
xlr0_5 r0_5_mb r0_5_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_5 r0_5_mb r0_5_mk vdd_tb vss dfe_select_inv
cw_r0_5 r0_5_q vss 5f $ wire, est.
vr0_6 r0_6_src vss pwl(0 {vdd*1}
+ {9905p} {vdd*1} {9945p} {vdd*0})
xdr0_6a r0_6_src r0_6_i vdd_tb vss tb_drive
xdr0_6b r0_6_i r0_6_j vdd_tb vss tb_drive
xtr0_6 r0_6_j r0_6_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr0_6 r0_6_d clk_rep r0_6_q r0_6_qn r0_6_mb vdd_tb vss dfe_select_dffn
xlr0_6 r0_6_mb r0_6_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr0_6 r0_6_mb r0_6_mk vdd_tb vss dfe_select_inv
cw_r0_6 r0_6_q vss 5f $ wire, est.
vr1_0 r1_0_src vss pwl(0 {vdd*0}
+ {10115p} {vdd*0} {10155p} {vdd*1})
xdr1_0a r1_0_src r1_0_i vdd_tb vss tb_drive
xdr1_0b r1_0_i r1_0_j vdd_tb vss tb_drive
xtr1_0 r1_0_j r1_0_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_0 r1_0_d clk_rep r1_0_q r1_0_qn r1_0_mb vdd_tb vss dfe_select_dffn
xlr1_0 r1_0_mb r1_0_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_0 r1_0_mb r1_0_mk vdd_tb vss dfe_select_inv
cw_r1_0 r1_0_q vss 5f $ wire, est.
vr1_1 r1_1_src vss pwl(0 {vdd*0}
+ {10085p} {vdd*0} {10125p} {vdd*1})
xdr1_1a r1_1_src r1_1_i vdd_tb vss tb_drive
xdr1_1b r1_1_i r1_1_j vdd_tb vss tb_drive
xtr1_1 r1_1_j r1_1_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_1 r1_1_d clk_rep r1_1_q r1_1_qn r1_1_mb vdd_tb vss dfe_select_dffn
xlr1_1 r1_1_mb r1_1_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_1 r1_1_mb r1_1_mk vdd_tb vss dfe_select_inv
cw_r1_1 r1_1_q vss 5f $ wire, est.
vr1_2 r1_2_src vss pwl(0 {vdd*0}
+ {10060p} {vdd*0} {10100p} {vdd*1})
xdr1_2a r1_2_src r1_2_i vdd_tb vss tb_drive
xdr1_2b r1_2_i r1_2_j vdd_tb vss tb_drive
xtr1_2 r1_2_j r1_2_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_2 r1_2_d clk_rep r1_2_q r1_2_qn r1_2_mb vdd_tb vss dfe_select_dffn
xlr1_2 r1_2_mb r1_2_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_2 r1_2_mb r1_2_mk vdd_tb vss dfe_select_inv
cw_r1_2 r1_2_q vss 5f $ wire, est.
vr1_3 r1_3_src vss pwl(0 {vdd*0}
+ {10035p} {vdd*0} {10075p} {vdd*1})
xdr1_3a r1_3_src r1_3_i vdd_tb vss tb_drive
xdr1_3b r1_3_i r1_3_j vdd_tb vss tb_drive
xtr1_3 r1_3_j r1_3_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_3 r1_3_d clk_rep r1_3_q r1_3_qn r1_3_mb vdd_tb vss dfe_select_dffn
xlr1_3 r1_3_mb r1_3_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_3 r1_3_mb r1_3_mk vdd_tb vss dfe_select_inv
cw_r1_3 r1_3_q vss 5f $ wire, est.
vr1_4 r1_4_src vss pwl(0 {vdd*0}
+ {10005p} {vdd*0} {10045p} {vdd*1})
xdr1_4a r1_4_src r1_4_i vdd_tb vss tb_drive
xdr1_4b r1_4_i r1_4_j vdd_tb vss tb_drive
xtr1_4 r1_4_j r1_4_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_4 r1_4_d clk_rep r1_4_q r1_4_qn r1_4_mb vdd_tb vss dfe_select_dffn
xlr1_4 r1_4_mb r1_4_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_4 r1_4_mb r1_4_mk vdd_tb vss dfe_select_inv
cw_r1_4 r1_4_q vss 5f $ wire, est.
vr1_5 r1_5_src vss pwl(0 {vdd*0}
+ {9965p} {vdd*0} {10005p} {vdd*1})
xdr1_5a r1_5_src r1_5_i vdd_tb vss tb_drive
xdr1_5b r1_5_i r1_5_j vdd_tb vss tb_drive
xtr1_5 r1_5_j r1_5_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_5 r1_5_d clk_rep r1_5_q r1_5_qn r1_5_mb vdd_tb vss dfe_select_dffn
xlr1_5 r1_5_mb r1_5_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_5 r1_5_mb r1_5_mk vdd_tb vss dfe_select_inv
cw_r1_5 r1_5_q vss 5f $ wire, est.
vr1_6 r1_6_src vss pwl(0 {vdd*0}
+ {9905p} {vdd*0} {9945p} {vdd*1})
xdr1_6a r1_6_src r1_6_i vdd_tb vss tb_drive
xdr1_6b r1_6_i r1_6_j vdd_tb vss tb_drive
xtr1_6 r1_6_j r1_6_d vdd_tb vss vdd_tb vss dfe_select_tg
xfr1_6 r1_6_d clk_rep r1_6_q r1_6_qn r1_6_mb vdd_tb vss dfe_select_dffn
xlr1_6 r1_6_mb r1_6_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master
xkr1_6 r1_6_mb r1_6_mk vdd_tb vss dfe_select_inv
cw_r1_6 r1_6_q vss 5f $ wire, est.

xep ep_src ep_i vdd_tb vss tb_drive
xep2 ep_i ep vdd_tb vss tb_drive
xem em_src em_i vdd_tb vss tb_drive
xem2 em_i em vdd_tb vss tb_drive
xop op_src op_i vdd_tb vss tb_drive
xop2 op_i op vdd_tb vss tb_drive
xom om_src om_i vdd_tb vss tb_drive
xom2 om_i om vdd_tb vss tb_drive
xer err_src err_i vdd_tb vss tb_drive
xer2 err_i err vdd_tb vss tb_drive
cw_ep ep vss 10f $ wire, est. slicer to select
cw_em em vss 10f $ wire, est.
cw_op op vss 10f $ wire, est.
cw_om om vss 10f $ wire, est.
cw_err err vss 10f $ wire, est.

.tran 5p 54n 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk0) v(clk180) v(clk_rep) v(ep) v(em) v(op) v(om) v(err) v(xdut.even_sel) v(xdut.odd_sel) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b) vdut#branch v(r0_0_d) v(r0_0_q) v(r0_1_d) v(r0_1_q) v(r0_2_d) v(r0_2_q) v(r0_3_d) v(r0_3_q) v(r0_4_d) v(r0_4_q) v(r0_5_d) v(r0_5_q) v(r0_6_d) v(r0_6_q) v(r1_0_d) v(r1_0_q) v(r1_1_d) v(r1_1_q) v(r1_2_d) v(r1_2_q) v(r1_3_d) v(r1_3_q) v(r1_4_d) v(r1_4_q) v(r1_5_d) v(r1_5_q) v(r1_6_d) v(r1_6_q)
run
wrdata dfe_select_timing.txt v(vdd) v(clk0) v(clk180) v(clk_rep) v(ep) v(em) v(op) v(om) v(err) v(xdut.even_sel) v(xdut.odd_sel) v(d_even) v(d_odd) v(err_r) v(d_full) v(d_full_b) i(vdut) v(r0_0_d) v(r0_0_q) v(r0_1_d) v(r0_1_q) v(r0_2_d) v(r0_2_q) v(r0_3_d) v(r0_3_q) v(r0_4_d) v(r0_4_q) v(r0_5_d) v(r0_5_q) v(r0_6_d) v(r0_6_q) v(r1_0_d) v(r1_0_q) v(r1_1_d) v(r1_1_q) v(r1_2_d) v(r1_2_q) v(r1_3_d) v(r1_3_q) v(r1_4_d) v(r1_4_q) v(r1_5_d) v(r1_5_q) v(r1_6_d) v(r1_6_q)
.endc
