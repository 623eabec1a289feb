.subckt thr_dac vdd vss code0 code1 code2 code3 code4 code5 code6 refp refn sense_p sense_n step=4m
cw_refp refp vss 30f ; wire, est. (route to the slicers)
cw_refn refn vss 30f ; wire, est. (route to the slicers)

* SUMMING CONDUCTANCES
* Each output is a 20 kohm Thevenin source of three parts: the ladder (share gain), a fixed offset (share
* offset, to vdd on refp and to vss on refn, so that refp - refn is zero at code 0) and the rest to cmb, which
* the common-mode loop moves. refp - refn rises by step per code at vdd = 1.8 V.
.param gain = {64*step/1.8}
.param offset = {127/128*gain}
.param rsum = {2e4/gain - 4e4}
.param rfix = {2e4/offset}
.param rcm = {2e4/(1 - gain - offset)}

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

* OUTPUT NETWORK
* Lengths from 230.7 ohm/um of body and 221 ohm of heads at w=1.41.
xrsump p6 refp vss sky130_fd_pr__res_high_po w=1.41 l={(rsum - 221)/230.66 - 0.247} ; with the ladder's 40 kohm sets the step
xrfixp vdd refp vss sky130_fd_pr__res_high_po w=1.41 l={(rfix - 221)/230.66 - 0.247} ; the refn ladder sits at full scale at code 0
xrcmp cmb refp vss sky130_fd_pr__res_high_po w=1.41 l={(rcm - 221)/230.66 - 0.247}
xrsumn n6 refn vss sky130_fd_pr__res_high_po w=1.41 l={(rsum - 221)/230.66 - 0.247}
xrfixn refn vss vss sky130_fd_pr__res_high_po w=1.41 l={(rfix - 221)/230.66 - 0.247} ; equal to rfixp, so both outputs follow cmb alike
xrcmn cmb refn vss sky130_fd_pr__res_high_po w=1.41 l={(rcm - 221)/230.66 - 0.247}
xcrefp refp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF against slicer kickback, 40 ns with the source so a code settles inside a block
xcrefn refn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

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
xmsink cmb lout vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3 ; lvt, so lout sits low enough to keep xmla saturated
xccomp lout cmb sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; Miller, 0.5 pF, the loop settles in about 1 us
.ends thr_dac
