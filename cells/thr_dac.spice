.subckt thr_dac vdd vss code0 code1 code2 code3 code4 code5 code6 refp refn step=4m
cw_refp refp vss 30f ; wire, est. (route to the slicers)
cw_refn refn vss 30f ; wire, est. (route to the slicers)

* SUMMING CONDUCTANCES
* Each output is a 20 kohm Thevenin source. gain is the R-2R share of it, so that refp rises and refn falls by step/2
* per code at vdd = 1.8 V, both from the same 0.25 vdd common mode at code 0.
.param gain = {64*step/1.8}
.param rsum = {2e4/gain - 4e4}
.param rtopn = {2e4/(0.25 - 127/128*gain)}
.param rbotp = {2e4/(0.75 - gain)}
.param rbotn = {2e4/(0.75 - gain/128)}

* BIT DRIVERS
* The first inverter drives the refn ladder with the inverted code, the second the refp ladder. Both are rail to rail
* from vdd with the pmos 2.5x wider, so a leg shows about the same Ron in either state.
xmn0_p neg0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn0_n neg0 code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0_p pos0 neg0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp0_n pos0 neg0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1_p neg1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn1_n neg1 code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_p pos1 neg1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp1_n pos1 neg1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_p neg2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn2_n neg2 code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2_p pos2 neg2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp2_n pos2 neg2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3_p neg3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn3_n neg3 code3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3_p pos3 neg3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp3_n pos3 neg3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4_p neg4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn4_n neg4 code4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_p pos4 neg4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp4_n pos4 neg4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5_p neg5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn5_n neg5 code5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5_p pos5 neg5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp5_n pos5 neg5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_p neg6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmn6_n neg6 code6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_p pos6 neg6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmp6_n pos6 neg6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmendp rendp vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the driver Ron in the end leg
xmendn rendn vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the driver Ron in the end leg

* R-2R LADDER, REFP
* Unit 40 kohm (w=1.41, l=172.2) against about 0.6 kohm of driver. 2R is two units in series.
xrpend_a rendp pe vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpend_b pe p0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl0_a pos0 pl0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl0_b pl0 p0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps1 p0 p1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl1_a pos1 pl1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl1_b pl1 p1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps2 p1 p2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl2_a pos2 pl2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl2_b pl2 p2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps3 p2 p3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl3_a pos3 pl3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl3_b pl3 p3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps4 p3 p4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl4_a pos4 pl4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl4_b pl4 p4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps5 p4 p5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl5_a pos5 pl5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl5_b pl5 p5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrps6 p5 p6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl6_a pos6 pl6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrpl6_b pl6 p6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2

* R-2R LADDER, REFN
xrnend_a rendn ne vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnend_b ne n0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl0_a neg0 nl0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl0_b nl0 n0 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns1 n0 n1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl1_a neg1 nl1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl1_b nl1 n1 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl2_a neg2 nl2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl2_b nl2 n2 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl3_a neg3 nl3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl3_b nl3 n3 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl4_a neg4 nl4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl4_b nl4 n4 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl5_a neg5 nl5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl5_b nl5 n5 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrns6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl6_a neg6 nl6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2
xrnl6_b nl6 n6 vss sky130_fd_pr__res_high_po w=1.41 l=172.2

* OUTPUT DIVIDERS
* Lengths from 230.7 ohm/um of body and 221 ohm of heads at w=1.41.
xrsump p6 refp vss sky130_fd_pr__res_high_po w=1.41 l={(rsum - 221)/230.66 - 0.247} ; with the ladder's 40 kohm sets the step
xrtopp vdd refp vss sky130_fd_pr__res_high_po w=1.41 l={(8e4 - 221)/230.66 - 0.247} ; 80 kohm, 0.25 vdd at code 0
xrbotp refp vss vss sky130_fd_pr__res_high_po w=1.41 l={(rbotp - 221)/230.66 - 0.247} ; completes the 20 kohm source
xrsumn n6 refn vss sky130_fd_pr__res_high_po w=1.41 l={(rsum - 221)/230.66 - 0.247} ; same step as refp
xrtopn vdd refn vss sky130_fd_pr__res_high_po w=1.41 l={(rtopn - 221)/230.66 - 0.247} ; weaker than refp's, the ladder sits at full scale at code 0
xrbotn refn vss vss sky130_fd_pr__res_high_po w=1.41 l={(rbotn - 221)/230.66 - 0.247} ; completes the 20 kohm source
xcrefp refp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF against slicer kickback, 40 ns with the source so a code settles inside a block
xcrefn refn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF against slicer kickback, 40 ns with the source so a code settles inside a block
.ends thr_dac
