.subckt tailpole polep polen outp outn vdd vss pole0 pole1 pole2 pole3 ibias

* POLE NETWORK
* The common-mode resistors alone give the longest tau (code 15). Code k < 15 closes tap k of a
* differential string, which sets tau = 1.0 ns x 1.15^k in the differential mode only.
xrcmp polep vss vss sky130_fd_pr__res_high_po w=0.69 l=22.2 ; sets tau at code 15 and the pole common mode
xrcmn polen vss vss sky130_fd_pr__res_high_po w=0.69 l=22.2
xcpolep polep vss sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 ; 0.42 pF, with the Gm gates and DAC drains 8.1 ns against rcmp
xcpolen polen vss sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xrsegp0 polep tap_p0 vss sky130_fd_pr__res_high_po w=2.85 l=14.1 ; segments sized for 15 % steps in tau, switch resistance taken off
xrsegn0 polen tap_n0 vss sky130_fd_pr__res_high_po w=2.85 l=14.1
xmtap0 tap_p0 sel0 tap_n0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.6 ps=15.9 ; wide where the string is short
xrsegp1 tap_p0 tap_p1 vss sky130_fd_pr__res_high_po w=5.73 l=4.47
xrsegn1 tap_n0 tap_n1 vss sky130_fd_pr__res_high_po w=5.73 l=4.47
xmtap1 tap_p1 sel1 tap_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.6 ps=15.9
xrsegp2 tap_p1 tap_p2 vss sky130_fd_pr__res_high_po w=5.73 l=5.64
xrsegn2 tap_n1 tap_n2 vss sky130_fd_pr__res_high_po w=5.73 l=5.64
xmtap2 tap_p2 sel2 tap_n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.6 ps=15.9
xrsegp3 tap_p2 tap_p3 vss sky130_fd_pr__res_high_po w=5.73 l=7.1
xrsegn3 tap_n2 tap_n3 vss sky130_fd_pr__res_high_po w=5.73 l=7.1
xmtap3 tap_p3 sel3 tap_n3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.6 ps=15.9
xrsegp4 tap_p3 tap_p4 vss sky130_fd_pr__res_high_po w=5.73 l=6.69
xrsegn4 tap_n3 tap_n4 vss sky130_fd_pr__res_high_po w=5.73 l=6.69
xmtap4 tap_p4 sel4 tap_n4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp5 tap_p4 tap_p5 vss sky130_fd_pr__res_high_po w=2.85 l=5.01
xrsegn5 tap_n4 tap_n5 vss sky130_fd_pr__res_high_po w=2.85 l=5.01
xmtap5 tap_p5 sel5 tap_n5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp6 tap_p5 tap_p6 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
xrsegn6 tap_n5 tap_n6 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
xmtap6 tap_p6 sel6 tap_n6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp7 tap_p6 tap_p7 vss sky130_fd_pr__res_high_po w=2.85 l=8.87
xrsegn7 tap_n6 tap_n7 vss sky130_fd_pr__res_high_po w=2.85 l=8.87
xmtap7 tap_p7 sel7 tap_n7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp8 tap_p7 tap_p8 vss sky130_fd_pr__res_high_po w=2.85 l=10.3
xrsegn8 tap_n7 tap_n8 vss sky130_fd_pr__res_high_po w=2.85 l=10.3
xmtap8 tap_p8 sel8 tap_n8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp9 tap_p8 tap_p9 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xrsegn9 tap_n8 tap_n9 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xmtap9 tap_p9 sel9 tap_n9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp10 tap_p9 tap_p10 vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xrsegn10 tap_n9 tap_n10 vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xmtap10 tap_p10 sel10 tap_n10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp11 tap_p10 tap_p11 vss sky130_fd_pr__res_high_po w=1.41 l=18.8
xrsegn11 tap_n10 tap_n11 vss sky130_fd_pr__res_high_po w=1.41 l=18.8
xmtap11 tap_p11 sel11 tap_n11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp12 tap_p11 tap_p12 vss sky130_fd_pr__res_high_po w=0.69 l=15.7
xrsegn12 tap_n11 tap_n12 vss sky130_fd_pr__res_high_po w=0.69 l=15.7
xmtap12 tap_p12 sel12 tap_n12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp13 tap_p12 tap_p13 vss sky130_fd_pr__res_high_po w=0.69 l=34
xrsegn13 tap_n12 tap_n13 vss sky130_fd_pr__res_high_po w=0.69 l=34
xmtap13 tap_p13 sel13 tap_n13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp14 tap_p13 tap_p14 vss sky130_fd_pr__res_high_po w=0.69 l=110
xrsegn14 tap_n13 tap_n14 vss sky130_fd_pr__res_high_po w=0.69 l=110
xmtap14 tap_p14 sel14 tap_n14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP DECODER
xinv0 pole0 pole_b0 vdd vss tailpole_inv
xinv1 pole1 pole_b1 vdd vss tailpole_inv
xinv2 pole2 pole_b2 vdd vss tailpole_inv
xinv3 pole3 pole_b3 vdd vss tailpole_inv
xlow0 pole_b0 pole_b1 low_b0 vdd vss tailpole_nand2
xhigh0 pole_b2 pole_b3 high_b0 vdd vss tailpole_nand2
xlow1 pole0 pole_b1 low_b1 vdd vss tailpole_nand2
xhigh1 pole2 pole_b3 high_b1 vdd vss tailpole_nand2
xlow2 pole_b0 pole1 low_b2 vdd vss tailpole_nand2
xhigh2 pole_b2 pole3 high_b2 vdd vss tailpole_nand2
xlow3 pole0 pole1 low_b3 vdd vss tailpole_nand2
xhigh3 pole2 pole3 high_b3 vdd vss tailpole_nand2
xsel0 low_b0 high_b0 sel0 vdd vss tailpole_nor2
xsel1 low_b1 high_b0 sel1 vdd vss tailpole_nor2
xsel2 low_b2 high_b0 sel2 vdd vss tailpole_nor2
xsel3 low_b3 high_b0 sel3 vdd vss tailpole_nor2
xsel4 low_b0 high_b1 sel4 vdd vss tailpole_nor2
xsel5 low_b1 high_b1 sel5 vdd vss tailpole_nor2
xsel6 low_b2 high_b1 sel6 vdd vss tailpole_nor2
xsel7 low_b3 high_b1 sel7 vdd vss tailpole_nor2
xsel8 low_b0 high_b2 sel8 vdd vss tailpole_nor2
xsel9 low_b1 high_b2 sel9 vdd vss tailpole_nor2
xsel10 low_b2 high_b2 sel10 vdd vss tailpole_nor2
xsel11 low_b3 high_b2 sel11 vdd vss tailpole_nor2
xsel12 low_b0 high_b3 sel12 vdd vss tailpole_nor2
xsel13 low_b1 high_b3 sel13 vdd vss tailpole_nor2
xsel14 low_b2 high_b3 sel14 vdd vss tailpole_nor2

* GM PAIR
* polep drives the device into outp, so a rising polep (dp high) lowers outp - outn.
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA diode
xmtailp gm_sp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=6 ad=7.97 as=9.3 pd=56.7 ps=66.2 ; about 250 uA a side
xmtailn gm_sn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=6 ad=7.97 as=9.3 pd=56.7 ps=66.2
xmgmp outp polep gm_sp gm_sp sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=30.4 pd=206 ps=216 ; lvt, gates at the 0.63 V pole common mode, wide for gm
xmgmn outn polen gm_sn gm_sn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=30.4 pd=206 ps=216
xrgmdega gm_sp gm_sn vss sky130_fd_pr__res_high_po w=5.73 l=0.48 ; two in parallel, light degeneration so gm holds the h2 range
xrgmdegb gm_sp gm_sn vss sky130_fd_pr__res_high_po w=5.73 l=0.48

cw_outp outp vss 5f ; wire, est.
cw_outn outn vss 5f ; wire, est.
cw_polep polep vss 15f ; wire, est.
cw_polen polen vss 15f ; wire, est.
.ends tailpole

.subckt tailpole_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tailpole_inv

.subckt tailpole_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tailpole_nand2

.subckt tailpole_nor2 a b y vdd vss
xmpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmpb y b stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tailpole_nor2
