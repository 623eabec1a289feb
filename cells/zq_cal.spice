.subckt zq_cal zq vddq vdd vss en_b clk code0 code1 code2 code3 code4 code5 cmp
cw_zq zq vss 25f ; wire, est. (leg bus and route to the ZQ pad)

* ENABLE
* The replica draws VDDQ/400 from the pin, so it is switched off outside calibration, as the termination is.
xmen_p en en_b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmbase_p gate_base en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbase_n gate_base en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* REPLICA GATES
* gate_k = nand(code_k, en) from vddq, the same gates as the termination's, so a code bit high turns its leg on.
xmg0_pa gate0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0_pb gate0 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0_na gate0 code0 nand0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0_nb nand0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1_pa gate1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1_pb gate1 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1_na gate1 code1 nand1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1_nb nand1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2_pa gate2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2_pb gate2 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2_na gate2 code2 nand2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2_nb nand2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3_pa gate3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3_pb gate3 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3_na gate3 code3 nand3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3_nb nand3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg4_pa gate4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg4_pb gate4 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg4_na gate4 code4 nand4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg4_nb nand4 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg5_pa gate5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg5_pb gate5 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg5_na gate5 code5 nand5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg5_nb nand5 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA SWITCHES
* A quarter of each termination switch, with the termination's 4.1 um fingers from bit 2 up. Bits 0 and 1
* cannot keep that finger and use one narrow finger, which costs little because they carry under 5 % of the
* replica's conductance near the 50 ohm code.
xsw_base mid_base gate_base vddq vddq sky130_fd_pr__pfet_01v8 w=36.9 l=0.15 nf=9 ad=5.945 as=5.945 pd=43.9 ps=43.9
xsw0 mid0 gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.025 l=0.15 nf=1 ad=0.297 as=0.297 pd=2.63 ps=2.63
xsw1 mid1 gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=2.05 l=0.15 nf=1 ad=0.595 as=0.595 pd=4.68 ps=4.68
xsw2 mid2 gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
xsw3 mid3 gate3 vddq vddq sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=2 ad=1.189 as=2.378 pd=8.78 ps=17.56
xsw4 mid4 gate4 vddq vddq sky130_fd_pr__pfet_01v8 w=16.4 l=0.15 nf=4 ad=2.378 as=3.567 pd=17.56 ps=26.34
xsw5 mid5 gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=32.8 l=0.15 nf=8 ad=4.756 as=5.945 pd=35.12 ps=43.9

* REPLICA LEGS
* Every termination unit (w=1.41, l=1.24) becomes four of them in series, so heads and bodies scale alike.
* m and mult go together, so a mismatch run draws a parallel group as the average of its units.
xr0_1 mid0 r0_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_2 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_3 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_4 r0_3 r0_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_5 r0_4 r0_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_6 r0_5 r0_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_7 r0_6 r0_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_8 r0_7 r0_8 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_9 r0_8 r0_9 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_10 r0_9 r0_10 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_11 r0_10 r0_11 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_12 r0_11 r0_12 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_13 r0_12 r0_13 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_14 r0_13 r0_14 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_15 r0_14 r0_15 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0_16 r0_15 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_1 mid1 r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1_8 r1_7 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr2_1 mid2 r2_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr2_4 r2_3 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr3_1 mid3 r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=2 mult=2
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=2 mult=2
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=2 mult=2
xr3_4 r3_3 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=2 mult=2
xr4_1 mid4 r4_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=4 mult=4
xr4_2 r4_1 r4_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=4 mult=4
xr4_3 r4_2 r4_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=4 mult=4
xr4_4 r4_3 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=4 mult=4
xr5_1 mid5 r5_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=8 mult=8
xr5_2 r5_1 r5_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=8 mult=8
xr5_3 r5_2 r5_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=8 mult=8
xr5_4 r5_3 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=8 mult=8
xrb_1 mid_base rb_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=9 mult=9
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=9 mult=9
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=9 mult=9
xrb_4 rb_3 zq vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=9 mult=9

* REFERENCE
* VDDQ/2 from two equal strings of wide units, since poly heads dominate the mismatch of narrow ones.
xrt_1 vddq rt_1 vss sky130_fd_pr__res_high_po w=8.1 l=30.8 ; four units, about 5 kohm a half
xrt_2 rt_1 rt_2 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrt_3 rt_2 rt_3 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrt_4 rt_3 ref vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrl_1 ref rl_1 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrl_2 rl_1 rl_2 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrl_3 rl_2 rl_3 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrl_4 rl_3 vss vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.5 pF, takes the comparator's kickback

* SENSE
* Two strings from the pad, each the same as a half of the reference, so the sense node sees exactly the
* reference's resistor network and both inputs take the comparator's kickback alike. The strings also protect
* the comparator gate.
xrsa_1 zq rsa_1 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsa_2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsa_3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsa_4 rsa_3 sense vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsb_1 zq rsb_1 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsb_2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsb_3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xrsb_4 rsb_3 sense vss sky130_fd_pr__res_high_po w=8.1 l=30.8
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cw_sense sense vss 5f ; wire, est.
cw_ref ref vss 5f ; wire, est.

* COMPARATOR
xcomp sense ref clk cmp vdd vss zq_cal_comparator
.ends zq_cal

.subckt zq_cal_comparator inp inn clk out vdd vss

* CLOCK
xck1_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xck2_p clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xck2_n clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk_i clk_i vss 4f ; wire, est.

* STRONGARM
* inp above inn pulls outn low. The input pair is long for offset: 16 um2 gives about 1.2 mV rms between the
* pair, against the 6 to 8.5 mV that one code step moves the ZQ pin.
xtail tail clk_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xin_p xp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_n xn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_np outn outp xp vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlat_nn outp outn xn vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlat_pp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlat_pn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrst_op outp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_on outn clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_xp xp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_xn xn clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_outp outp vss 2f ; wire, est.
cw_outn outn vss 2f ; wire, est.

* SR LATCH
* Equal inverters isolate the StrongARM outputs, whose loads would otherwise follow the latch's state and favour
* the previous decision. Both inverter outputs rest low, so the NOR latch holds through reset.
xiop_p setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiop_n setb outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xion_p set outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xion_n set outn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsq_pa sq setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq_pb q qb sq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq_na q setb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsqb_pa sqb set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqb_pb qb q sqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqb_na qb set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* OUTPUT
xob1_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob1_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xob2_p out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob2_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_out out vss 20f ; wire, est. (route to the logic)
.ends zq_cal_comparator
