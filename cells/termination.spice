.subckt termination pad vddq vss en_b code0 code1 code2 code3 code4 code5
cw_pad pad vss 15f ; wire, est. (leg bus and strap to the pad)

* ENABLE
* The cell has no vdd port, so its gate logic runs from vddq (same value as vdd at every corner).
xmen_p en en_b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmbase_p gate_base en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbase_n gate_base en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* LEG GATES
* gate_k = nand(code_k, en), so a code bit high turns its leg on. Small devices, the codes are static.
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

* SWITCHES
* Every leg has the same switch-to-resistor ratio, so the code steps keep their weights over corners. The switch
* is about a quarter of its leg: a wider one would add off-leg drain capacitance at the pad.
xsw_base mid_base gate_base vddq vddq sky130_fd_pr__pfet_01v8 w=147.6 l=0.15 nf=36 ad=21.4 as=22.59 pd=158 ps=166.8 ; 36 LSB units, 72 ohm at code 0 at ff_n40C
xsw0 mid0 gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 ; LSB unit, about 0.8 kohm of a 3.2 kohm leg
xsw1 mid1 gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=2 ad=1.189 as=2.378 pd=8.78 ps=17.56
xsw2 mid2 gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=16.4 l=0.15 nf=4 ad=2.378 as=3.567 pd=17.56 ps=26.34
xsw3 mid3 gate3 vddq vddq sky130_fd_pr__pfet_01v8 w=32.8 l=0.15 nf=8 ad=4.756 as=5.945 pd=35.12 ps=43.9
xsw4 mid4 gate4 vddq vddq sky130_fd_pr__pfet_01v8 w=65.6 l=0.15 nf=16 ad=9.512 as=10.7 pd=70.24 ps=79.02
xsw5 mid5 gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=131.2 l=0.15 nf=32 ad=19.02 as=20.21 pd=140.5 ps=149.3

* LEG RESISTORS
* One unit resistor throughout (w=1.41, l=1.24, 564 ohm of which 221 ohm heads), in series or in parallel, so head
* and body scale alike in every leg. The LSB leg is four units in series, the base leg nine in parallel. m and
* mult go together, so a mismatch run draws a parallel group as the average of its units.
xr0a mid0 r0a vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0b r0a r0b vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0c r0b r0c vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr0d r0c pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1a mid1 r1a vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr1b r1a pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr2 mid2 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24
xr3 mid3 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=2 mult=2
xr4 mid4 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=4 mult=4
xr5 mid5 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=8 mult=8
xrbase mid_base pad vss sky130_fd_pr__res_high_po w=1.41 l=1.24 m=9 mult=9

.ends termination
