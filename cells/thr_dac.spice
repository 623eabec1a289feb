.subckt thr_dac vdd vss code0 code1 code2 code3 code4 code5 code6 refp refn sense_p sense_n step=4m
cw_refp refp vss 30f ; wire, est. (route to the slicers)
cw_refn refn vss 30f ; wire, est. (route to the slicers)

* SUMMING CONDUCTANCES
* Each output is a 2 kohm Thevenin source of three parts: the ladder (share gain), a fixed offset (share
* offset, to vdd on refp and to vss on refn, so that refp - refn is zero at code 0) and the rest to cmb, which
* the common-mode loop moves. refp - refn rises by step per code at vdd = 1.8 V.
.param gain = {64*step/1.8}
.param offset = {127/128*gain}
.param rsum = {2e3/gain - 4e3}
.param rfix = {2e3/offset}
.param rcm = {2e3/(1 - gain - offset)}

* BIT DRIVERS
* A small inverter takes each code bit, so the logic's buffer sees about 20 fF, and feeds the refp ladder's
* driver and a second small inverter for the refn ladder's. The ladder drivers are rail to rail from vdd with
* the pmos 2.5x wider, so a leg shows about the same 60 ohm in either state, 0.75 % of 2R.
xmi0_p cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; sees the logic's buffer
xmi0_n cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc0_p cc0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc0_n cc0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn0_p neg0 cc0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10 ; ten legs of 2.5 um
xmn0_n neg0 cc0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp0_p pos0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp0_n pos0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb0 cb0 vss 5f ; wire, est.
cw_cc0 cc0 vss 5f ; wire, est.
xmi1_p cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi1_n cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc1_p cc1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc1_n cc1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn1_p neg1 cc1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn1_n neg1 cc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp1_p pos1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp1_n pos1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb1 cb1 vss 5f ; wire, est.
cw_cc1 cc1 vss 5f ; wire, est.
xmi2_p cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi2_n cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc2_p cc2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc2_n cc2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn2_p neg2 cc2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn2_n neg2 cc2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp2_p pos2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp2_n pos2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb2 cb2 vss 5f ; wire, est.
cw_cc2 cc2 vss 5f ; wire, est.
xmi3_p cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi3_n cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc3_p cc3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc3_n cc3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn3_p neg3 cc3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn3_n neg3 cc3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp3_p pos3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp3_n pos3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb3 cb3 vss 5f ; wire, est.
cw_cc3 cc3 vss 5f ; wire, est.
xmi4_p cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi4_n cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc4_p cc4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc4_n cc4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn4_p neg4 cc4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn4_n neg4 cc4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp4_p pos4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp4_n pos4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb4 cb4 vss 5f ; wire, est.
cw_cc4 cc4 vss 5f ; wire, est.
xmi5_p cb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi5_n cb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc5_p cc5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc5_n cc5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn5_p neg5 cc5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn5_n neg5 cc5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp5_p pos5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp5_n pos5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb5 cb5 vss 5f ; wire, est.
cw_cc5 cc5 vss 5f ; wire, est.
xmi6_p cb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi6_n cb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc6_p cc6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc6_n cc6 cb6 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmn6_p neg6 cc6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmn6_n neg6 cc6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xmp6_p pos6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 m=10
xmp6_n pos6 cb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
cw_cb6 cb6 vss 5f ; wire, est.
cw_cc6 cc6 vss 5f ; wire, est.
xmendp rendp vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 ; matches the driver Ron in the end leg
xmendn rendn vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 ; matches the driver Ron in the end leg
* R-2R LADDER, REFP
* Unit 4 kohm (w=2.85, l=33.86) against about 60 ohm of driver. 2R is two units in series.
xrpend_a rendp pe vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpend_b pe p0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl0_a pos0 pl0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl0_b pl0 p0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps1 p0 p1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl1_a pos1 pl1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl1_b pl1 p1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps2 p1 p2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl2_a pos2 pl2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl2_b pl2 p2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps3 p2 p3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl3_a pos3 pl3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl3_b pl3 p3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps4 p3 p4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl4_a pos4 pl4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl4_b pl4 p4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps5 p4 p5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl5_a pos5 pl5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl5_b pl5 p5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrps6 p5 p6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl6_a pos6 pl6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrpl6_b pl6 p6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86

* R-2R LADDER, REFN
xrnend_a rendn ne vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnend_b ne n0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl0_a neg0 nl0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl0_b nl0 n0 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns1 n0 n1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl1_a neg1 nl1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl1_b nl1 n1 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns2 n1 n2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl2_a neg2 nl2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl2_b nl2 n2 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns3 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl3_a neg3 nl3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl3_b nl3 n3 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns4 n3 n4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl4_a neg4 nl4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl4_b nl4 n4 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns5 n4 n5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl5_a neg5 nl5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl5_b nl5 n5 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrns6 n5 n6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl6_a neg6 nl6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86
xrnl6_b nl6 n6 vss sky130_fd_pr__res_high_po w=2.85 l=33.86

* OUTPUT NETWORK
* Lengths from 113.9 ohm/um of body and 143.2 ohm of heads at w=2.85.
xrsump p6 refp vss sky130_fd_pr__res_high_po w=2.85 l={(rsum - 143.2)/113.9} ; with the ladder's 4 kohm sets the step
xrfixp vdd refp vss sky130_fd_pr__res_high_po w=2.85 l={(rfix - 143.2)/113.9} ; the refn ladder sits at full scale at code 0
xrcmp cmb refp vss sky130_fd_pr__res_high_po w=2.85 l={(rcm - 143.2)/113.9}
xrsumn n6 refn vss sky130_fd_pr__res_high_po w=2.85 l={(rsum - 143.2)/113.9}
xrfixn refn vss vss sky130_fd_pr__res_high_po w=2.85 l={(rfix - 143.2)/113.9} ; equal to rfixp, so both outputs follow cmb alike
xrcmn cmb refn vss sky130_fd_pr__res_high_po w=2.85 l={(rcm - 143.2)/113.9}
xcrefp refp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, about 2 ns with the source, and the slicer's kickback shifts its level by about 1 mV
xcrefn refn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON-MODE SENSE
* Both pairs of sense resistors are equal, so the loop compares the two midpoints without a ratio error.
xrsp sense_p cms vss sky130_fd_pr__res_xhigh_po w=0.35 l=175 ; 1 Mohm, negligible load on the summing node
xrsn sense_n cms vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrrp refp cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrrn refn cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xccms cms vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; holds the midpoint against data-dependent ripple

* COMMON-MODE LOOP
* A slow amplifier pulls cmb down until the midpoint of refp and refn sits at the summing node's own
* common mode, so the slicers' reference pairs run at the same overdrive as their input pairs.
xmbias lbias lbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias lbias vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=160 ; about 1 uA
xmltail ltail lbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla lout cms ltail ltail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for inputs at 0.4 to 0.5 V
xmlb lmir cmr ltail ltail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna lout lmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb lmir lmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink cmb lout vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3 m=10 ; lvt, so lout sits low enough to keep xmla saturated
xccomp lout cmb sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; Miller, 0.5 pF, the loop settles in about 1 us
.ends thr_dac
