.subckt tailpole polep polen outp outn vdd vss pole0 pole1 pole2 pole3 ibias

* POLE NETWORK
* The common-mode resistors set the pole common mode. The differential string ends in a fixed segment
* (code 15), and code k < 15 closes tap k, so tau runs from 0.43 to 3.40 ns at tt in steps of 13 to 17 %
* once extracted (0.30 to 2.05 ns on this schematic alone), in the differential mode only.
* The pole capacitance is kept small so that the DAC moves the pole fast enough for h2 when d_full arrives
* 731 ps after the edge, and it bounds the longest tau by rcmp x C. The drawn pole wiring and the string's
* tap nodes add about as much again, so the MIM was cut to 5 x 5 um once the layout was extracted.
xrcmp polep vss vss sky130_fd_pr__res_high_po w=0.69 l=22.2 ; about 0.6 V with the parked DAC current
xrcmn polen vss vss sky130_fd_pr__res_high_po w=0.69 l=22.2
xcpolep polep vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF
xcpolen polen vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrsegp0 polep tap_p0 vss sky130_fd_pr__res_high_po w=1.41 l=6.35 ; segments sized for about 12 % steps in tau, switch resistance taken off
xrsegn0 polen tap_n0 vss sky130_fd_pr__res_high_po w=1.41 l=6.35
xmtap0 tap_p0 sel0 tap_n0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.58 ps=15.87 ; wide where the string is short
xrsegp1 tap_p0 tap_p1 vss sky130_fd_pr__res_high_po w=5.73 l=3.38
xrsegn1 tap_n0 tap_n1 vss sky130_fd_pr__res_high_po w=5.73 l=3.38
xmtap1 tap_p1 sel1 tap_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.58 ps=15.87
xrsegp2 tap_p1 tap_p2 vss sky130_fd_pr__res_high_po w=5.73 l=4.14
xrsegn2 tap_n1 tap_n2 vss sky130_fd_pr__res_high_po w=5.73 l=4.14
xmtap2 tap_p2 sel2 tap_n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.58 ps=15.87
xrsegp3 tap_p2 tap_p3 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xrsegn3 tap_n2 tap_n3 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xmtap3 tap_p3 sel3 tap_n3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.17 pd=10.58 ps=15.87
xrsegp4 tap_p3 tap_p4 vss sky130_fd_pr__res_high_po w=5.73 l=5.04
xrsegn4 tap_n3 tap_n4 vss sky130_fd_pr__res_high_po w=5.73 l=5.04
xmtap4 tap_p4 sel4 tap_n4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xrsegp5 tap_p4 tap_p5 vss sky130_fd_pr__res_high_po w=2.85 l=3.10
xrsegn5 tap_n4 tap_n5 vss sky130_fd_pr__res_high_po w=2.85 l=3.10
xmtap5 tap_p5 sel5 tap_n5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xrsegp6 tap_p5 tap_p6 vss sky130_fd_pr__res_high_po w=2.85 l=3.92
xrsegn6 tap_n5 tap_n6 vss sky130_fd_pr__res_high_po w=2.85 l=3.92
xmtap6 tap_p6 sel6 tap_n6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xrsegp7 tap_p6 tap_p7 vss sky130_fd_pr__res_high_po w=2.85 l=4.32
xrsegn7 tap_n6 tap_n7 vss sky130_fd_pr__res_high_po w=2.85 l=4.32
xmtap7 tap_p7 sel7 tap_n7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp8 tap_p7 tap_p8 vss sky130_fd_pr__res_high_po w=2.85 l=6.40
xrsegn8 tap_n7 tap_n8 vss sky130_fd_pr__res_high_po w=2.85 l=6.40
xmtap8 tap_p8 sel8 tap_n8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp9 tap_p8 tap_p9 vss sky130_fd_pr__res_high_po w=1.41 l=3.50
xrsegn9 tap_n8 tap_n9 vss sky130_fd_pr__res_high_po w=1.41 l=3.50
xmtap9 tap_p9 sel9 tap_n9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrsegp10 tap_p9 tap_p10 vss sky130_fd_pr__res_high_po w=1.41 l=3.84
xrsegn10 tap_n9 tap_n10 vss sky130_fd_pr__res_high_po w=1.41 l=3.84
xmtap10 tap_p10 sel10 tap_n10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp11 tap_p10 tap_p11 vss sky130_fd_pr__res_high_po w=1.41 l=6.65
xrsegn11 tap_n10 tap_n11 vss sky130_fd_pr__res_high_po w=1.41 l=6.65
xmtap11 tap_p11 sel11 tap_n11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp12 tap_p11 tap_p12 vss sky130_fd_pr__res_high_po w=0.69 l=4.10
xrsegn12 tap_n11 tap_n12 vss sky130_fd_pr__res_high_po w=0.69 l=4.10
xmtap12 tap_p12 sel12 tap_n12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp13 tap_p12 tap_p13 vss sky130_fd_pr__res_high_po w=0.69 l=6.32
xrsegn13 tap_n12 tap_n13 vss sky130_fd_pr__res_high_po w=0.69 l=6.32
xmtap13 tap_p13 sel13 tap_n13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp14 tap_p13 tap_p14 vss sky130_fd_pr__res_high_po w=0.69 l=10.39
xrsegn14 tap_n13 tap_n14 vss sky130_fd_pr__res_high_po w=0.69 l=10.39
xmtap14 tap_p14 sel14 tap_n14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsegp15 tap_p14 tap_mid vss sky130_fd_pr__res_high_po w=0.69 l=19.65 ; fixed end, the longest tau
xrsegn15 tap_n14 tap_mid vss sky130_fd_pr__res_high_po w=0.69 l=19.65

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
xmgmp outp polep gm_sp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=18.9 pd=124 ps=133 ; lvt, gates at the 0.6 V pole common mode, 120 um for gm at a small drain load on outp, body on vdd in one n-well with the tails
xmgmn outn polen gm_sn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=18.9 pd=124 ps=133
xrgmdega gm_sp gm_sn vss sky130_fd_pr__res_high_po w=5.73 l=0.52 ; two in parallel, light degeneration so gm holds the h2 range; l=0.52 is the shortest that passes P+poly.1a in Magic
xrgmdegb gm_sp gm_sn vss sky130_fd_pr__res_high_po w=5.73 l=0.52

.ends tailpole

.subckt tailpole_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drawn as sky130_fd_sc_hd__inv_1
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends tailpole_inv

.subckt tailpole_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drawn as sky130_fd_sc_hd__nand2_1
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends tailpole_nand2

.subckt tailpole_nor2 a b y vdd vss
xmpa stack a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drawn as sky130_fd_sc_hd__nor2_1
xmpb y b stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends tailpole_nor2
