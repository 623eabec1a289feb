.subckt vref_ladder vddq vss code0 code1 code2 code3 code4 code5 vref
cw_vref vref vss 20f ; wire, est. (route to the preamp)

* BIT DRIVERS
* Two inverters from vddq per bit, so the ladder leg follows the code. The second stage drives its R-2R leg rail to
* rail, its pmos 2.5x wider so both states show about the same Ron.
xmb0_p nbit0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb0_n nbit0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi0_p bit0 nbit0 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi0_n bit0 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1_p nbit1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb1_n nbit1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1_p bit1 nbit1 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi1_n bit1 nbit1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2_p nbit2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2_n nbit2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2_p bit2 nbit2 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi2_n bit2 nbit2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3_p nbit3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb3_n nbit3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3_p bit3 nbit3 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi3_n bit3 nbit3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4_p nbit4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb4_n nbit4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4_p bit4 nbit4 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi4_n bit4 nbit4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb5_p nbit5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb5_n nbit5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5_p bit5 nbit5 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xmi5_n bit5 nbit5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmend rend vddq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the driver Ron in the end leg

* R-2R LADDER
* Unit 20 kohm (w=1.41, l=85.5) against about 0.6 kohm of driver. 2R is two units in series.
xrend_a rend e0 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrend_b e0 n0 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl0_a bit0 l0 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl0_b l0 n0 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrs1 n0 n1 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl1_a bit1 l1 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl1_b l1 n1 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrs2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl2_a bit2 l2 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl2_b l2 n2 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrs3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl3_a bit3 l3 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl3_b l3 n3 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrs4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl4_a bit4 l4 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl4_b l4 n4 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrs5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl5_a bit5 l5 vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xrl5_b l5 n5 vss sky130_fd_pr__res_high_po w=1.41 l=85.5

* SUMMING DIVIDER
* vref = vddq*(0.180 + 0.0763*code/64) from a 5 kohm source, i.e. a*(0.60 .. 0.85)*vddq with a = 0.300.
xrsum n5 vref vss sky130_fd_pr__res_high_po w=1.41 l=196.5 ; 45.6 kohm, with the ladder's 20 kohm sets the step
xrtop vddq vref vss sky130_fd_pr__res_high_po w=1.41 l=119.1 ; 27.8 kohm, sets the code-0 level
xrbot vref vss vss sky130_fd_pr__res_high_po w=1.41 l=27.95 ; 6.7 kohm, sets the 5 kohm source
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 ; 6 pF: the preamp gate couples 1 % of the pad into 2 pF, 0.4 % here
.ends vref_ladder
