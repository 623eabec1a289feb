tailpole_tau: differential time constant of the pole network at every pole code, from its impedance

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* BIAS
* One bias cell for each copy, so every Gm pair and DAC mirror gets its own 20 uA.

* POLE CODE 0
xbias0 vdd vss vss ib_x0 ib_dac0 ib_pole0 ib_y0 bias
xdac0 vss vdd pp0 pn0 vdd vss vss vss vss vss vss vss ib_dac0 taildac
ip0 vss pp0 dc 0 ac 0.5u
in0 vss pn0 dc 0 ac -0.5u
xpole0 pp0 pn0 op0 on0 vdd vss vss vss vss vss ib_pole0 tailpole
xrlp0 op0 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln0 on0 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op0 op0 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on0 on0 vss 300f ; wire, est. with the preamp drains and five slicers
xlx0 ib_x0 ib_x0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly0 ib_y0 ib_y0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 1
xbias1 vdd vss vss ib_x1 ib_dac1 ib_pole1 ib_y1 bias
xdac1 vss vdd pp1 pn1 vdd vss vss vss vss vss vss vss ib_dac1 taildac
ip1 vss pp1 dc 0 ac 0.5u
in1 vss pn1 dc 0 ac -0.5u
xpole1 pp1 pn1 op1 on1 vdd vss vdd vss vss vss ib_pole1 tailpole
xrlp1 op1 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln1 on1 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op1 op1 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on1 on1 vss 300f ; wire, est. with the preamp drains and five slicers
xlx1 ib_x1 ib_x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly1 ib_y1 ib_y1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 2
xbias2 vdd vss vss ib_x2 ib_dac2 ib_pole2 ib_y2 bias
xdac2 vss vdd pp2 pn2 vdd vss vss vss vss vss vss vss ib_dac2 taildac
ip2 vss pp2 dc 0 ac 0.5u
in2 vss pn2 dc 0 ac -0.5u
xpole2 pp2 pn2 op2 on2 vdd vss vss vdd vss vss ib_pole2 tailpole
xrlp2 op2 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln2 on2 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op2 op2 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on2 on2 vss 300f ; wire, est. with the preamp drains and five slicers
xlx2 ib_x2 ib_x2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly2 ib_y2 ib_y2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 3
xbias3 vdd vss vss ib_x3 ib_dac3 ib_pole3 ib_y3 bias
xdac3 vss vdd pp3 pn3 vdd vss vss vss vss vss vss vss ib_dac3 taildac
ip3 vss pp3 dc 0 ac 0.5u
in3 vss pn3 dc 0 ac -0.5u
xpole3 pp3 pn3 op3 on3 vdd vss vdd vdd vss vss ib_pole3 tailpole
xrlp3 op3 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln3 on3 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op3 op3 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on3 on3 vss 300f ; wire, est. with the preamp drains and five slicers
xlx3 ib_x3 ib_x3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly3 ib_y3 ib_y3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 4
xbias4 vdd vss vss ib_x4 ib_dac4 ib_pole4 ib_y4 bias
xdac4 vss vdd pp4 pn4 vdd vss vss vss vss vss vss vss ib_dac4 taildac
ip4 vss pp4 dc 0 ac 0.5u
in4 vss pn4 dc 0 ac -0.5u
xpole4 pp4 pn4 op4 on4 vdd vss vss vss vdd vss ib_pole4 tailpole
xrlp4 op4 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln4 on4 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op4 op4 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on4 on4 vss 300f ; wire, est. with the preamp drains and five slicers
xlx4 ib_x4 ib_x4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly4 ib_y4 ib_y4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 5
xbias5 vdd vss vss ib_x5 ib_dac5 ib_pole5 ib_y5 bias
xdac5 vss vdd pp5 pn5 vdd vss vss vss vss vss vss vss ib_dac5 taildac
ip5 vss pp5 dc 0 ac 0.5u
in5 vss pn5 dc 0 ac -0.5u
xpole5 pp5 pn5 op5 on5 vdd vss vdd vss vdd vss ib_pole5 tailpole
xrlp5 op5 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln5 on5 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op5 op5 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on5 on5 vss 300f ; wire, est. with the preamp drains and five slicers
xlx5 ib_x5 ib_x5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly5 ib_y5 ib_y5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 6
xbias6 vdd vss vss ib_x6 ib_dac6 ib_pole6 ib_y6 bias
xdac6 vss vdd pp6 pn6 vdd vss vss vss vss vss vss vss ib_dac6 taildac
ip6 vss pp6 dc 0 ac 0.5u
in6 vss pn6 dc 0 ac -0.5u
xpole6 pp6 pn6 op6 on6 vdd vss vss vdd vdd vss ib_pole6 tailpole
xrlp6 op6 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln6 on6 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op6 op6 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on6 on6 vss 300f ; wire, est. with the preamp drains and five slicers
xlx6 ib_x6 ib_x6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly6 ib_y6 ib_y6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 7
xbias7 vdd vss vss ib_x7 ib_dac7 ib_pole7 ib_y7 bias
xdac7 vss vdd pp7 pn7 vdd vss vss vss vss vss vss vss ib_dac7 taildac
ip7 vss pp7 dc 0 ac 0.5u
in7 vss pn7 dc 0 ac -0.5u
xpole7 pp7 pn7 op7 on7 vdd vss vdd vdd vdd vss ib_pole7 tailpole
xrlp7 op7 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln7 on7 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op7 op7 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on7 on7 vss 300f ; wire, est. with the preamp drains and five slicers
xlx7 ib_x7 ib_x7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly7 ib_y7 ib_y7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 8
xbias8 vdd vss vss ib_x8 ib_dac8 ib_pole8 ib_y8 bias
xdac8 vss vdd pp8 pn8 vdd vss vss vss vss vss vss vss ib_dac8 taildac
ip8 vss pp8 dc 0 ac 0.5u
in8 vss pn8 dc 0 ac -0.5u
xpole8 pp8 pn8 op8 on8 vdd vss vss vss vss vdd ib_pole8 tailpole
xrlp8 op8 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln8 on8 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op8 op8 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on8 on8 vss 300f ; wire, est. with the preamp drains and five slicers
xlx8 ib_x8 ib_x8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly8 ib_y8 ib_y8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 9
xbias9 vdd vss vss ib_x9 ib_dac9 ib_pole9 ib_y9 bias
xdac9 vss vdd pp9 pn9 vdd vss vss vss vss vss vss vss ib_dac9 taildac
ip9 vss pp9 dc 0 ac 0.5u
in9 vss pn9 dc 0 ac -0.5u
xpole9 pp9 pn9 op9 on9 vdd vss vdd vss vss vdd ib_pole9 tailpole
xrlp9 op9 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln9 on9 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op9 op9 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on9 on9 vss 300f ; wire, est. with the preamp drains and five slicers
xlx9 ib_x9 ib_x9 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly9 ib_y9 ib_y9 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 10
xbias10 vdd vss vss ib_x10 ib_dac10 ib_pole10 ib_y10 bias
xdac10 vss vdd pp10 pn10 vdd vss vss vss vss vss vss vss ib_dac10 taildac
ip10 vss pp10 dc 0 ac 0.5u
in10 vss pn10 dc 0 ac -0.5u
xpole10 pp10 pn10 op10 on10 vdd vss vss vdd vss vdd ib_pole10 tailpole
xrlp10 op10 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln10 on10 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op10 op10 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on10 on10 vss 300f ; wire, est. with the preamp drains and five slicers
xlx10 ib_x10 ib_x10 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly10 ib_y10 ib_y10 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 11
xbias11 vdd vss vss ib_x11 ib_dac11 ib_pole11 ib_y11 bias
xdac11 vss vdd pp11 pn11 vdd vss vss vss vss vss vss vss ib_dac11 taildac
ip11 vss pp11 dc 0 ac 0.5u
in11 vss pn11 dc 0 ac -0.5u
xpole11 pp11 pn11 op11 on11 vdd vss vdd vdd vss vdd ib_pole11 tailpole
xrlp11 op11 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln11 on11 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op11 op11 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on11 on11 vss 300f ; wire, est. with the preamp drains and five slicers
xlx11 ib_x11 ib_x11 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly11 ib_y11 ib_y11 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 12
xbias12 vdd vss vss ib_x12 ib_dac12 ib_pole12 ib_y12 bias
xdac12 vss vdd pp12 pn12 vdd vss vss vss vss vss vss vss ib_dac12 taildac
ip12 vss pp12 dc 0 ac 0.5u
in12 vss pn12 dc 0 ac -0.5u
xpole12 pp12 pn12 op12 on12 vdd vss vss vss vdd vdd ib_pole12 tailpole
xrlp12 op12 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln12 on12 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op12 op12 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on12 on12 vss 300f ; wire, est. with the preamp drains and five slicers
xlx12 ib_x12 ib_x12 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly12 ib_y12 ib_y12 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 13
xbias13 vdd vss vss ib_x13 ib_dac13 ib_pole13 ib_y13 bias
xdac13 vss vdd pp13 pn13 vdd vss vss vss vss vss vss vss ib_dac13 taildac
ip13 vss pp13 dc 0 ac 0.5u
in13 vss pn13 dc 0 ac -0.5u
xpole13 pp13 pn13 op13 on13 vdd vss vdd vss vdd vdd ib_pole13 tailpole
xrlp13 op13 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln13 on13 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op13 op13 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on13 on13 vss 300f ; wire, est. with the preamp drains and five slicers
xlx13 ib_x13 ib_x13 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly13 ib_y13 ib_y13 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 14
xbias14 vdd vss vss ib_x14 ib_dac14 ib_pole14 ib_y14 bias
xdac14 vss vdd pp14 pn14 vdd vss vss vss vss vss vss vss ib_dac14 taildac
ip14 vss pp14 dc 0 ac 0.5u
in14 vss pn14 dc 0 ac -0.5u
xpole14 pp14 pn14 op14 on14 vdd vss vss vdd vdd vdd ib_pole14 tailpole
xrlp14 op14 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln14 on14 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op14 op14 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on14 on14 vss 300f ; wire, est. with the preamp drains and five slicers
xlx14 ib_x14 ib_x14 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly14 ib_y14 ib_y14 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 15
xbias15 vdd vss vss ib_x15 ib_dac15 ib_pole15 ib_y15 bias
xdac15 vss vdd pp15 pn15 vdd vss vss vss vss vss vss vss ib_dac15 taildac
ip15 vss pp15 dc 0 ac 0.5u
in15 vss pn15 dc 0 ac -0.5u
xpole15 pp15 pn15 op15 on15 vdd vss vdd vdd vdd vdd ib_pole15 tailpole
xrlp15 op15 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrln15 on15 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
cw_op15 op15 vss 300f ; wire, est. with the preamp drains and five slicers
cw_on15 on15 vss 300f ; wire, est. with the preamp drains and five slicers
xlx15 ib_x15 ib_x15 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xly15 ib_y15 ib_y15 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

.control
op
let pole_cm = v(pp15)
echo "pole_cm = $&pole_cm"
ac dec 20 1e6 1e9
let z0 = mag(v(pp0) - v(pn0)) / 1e-6
meas ac r0 find z0 at=1e6
meas ac f0 when z0=r0*0.7071
let tau_ns_code0 = 1e9 / (2 * 3.14159265 * f0)
echo "tau_ns_code0 = $&tau_ns_code0"
let z1 = mag(v(pp1) - v(pn1)) / 1e-6
meas ac r1 find z1 at=1e6
meas ac f1 when z1=r1*0.7071
let tau_ns_code1 = 1e9 / (2 * 3.14159265 * f1)
echo "tau_ns_code1 = $&tau_ns_code1"
let z2 = mag(v(pp2) - v(pn2)) / 1e-6
meas ac r2 find z2 at=1e6
meas ac f2 when z2=r2*0.7071
let tau_ns_code2 = 1e9 / (2 * 3.14159265 * f2)
echo "tau_ns_code2 = $&tau_ns_code2"
let z3 = mag(v(pp3) - v(pn3)) / 1e-6
meas ac r3 find z3 at=1e6
meas ac f3 when z3=r3*0.7071
let tau_ns_code3 = 1e9 / (2 * 3.14159265 * f3)
echo "tau_ns_code3 = $&tau_ns_code3"
let z4 = mag(v(pp4) - v(pn4)) / 1e-6
meas ac r4 find z4 at=1e6
meas ac f4 when z4=r4*0.7071
let tau_ns_code4 = 1e9 / (2 * 3.14159265 * f4)
echo "tau_ns_code4 = $&tau_ns_code4"
let z5 = mag(v(pp5) - v(pn5)) / 1e-6
meas ac r5 find z5 at=1e6
meas ac f5 when z5=r5*0.7071
let tau_ns_code5 = 1e9 / (2 * 3.14159265 * f5)
echo "tau_ns_code5 = $&tau_ns_code5"
let z6 = mag(v(pp6) - v(pn6)) / 1e-6
meas ac r6 find z6 at=1e6
meas ac f6 when z6=r6*0.7071
let tau_ns_code6 = 1e9 / (2 * 3.14159265 * f6)
echo "tau_ns_code6 = $&tau_ns_code6"
let z7 = mag(v(pp7) - v(pn7)) / 1e-6
meas ac r7 find z7 at=1e6
meas ac f7 when z7=r7*0.7071
let tau_ns_code7 = 1e9 / (2 * 3.14159265 * f7)
echo "tau_ns_code7 = $&tau_ns_code7"
let z8 = mag(v(pp8) - v(pn8)) / 1e-6
meas ac r8 find z8 at=1e6
meas ac f8 when z8=r8*0.7071
let tau_ns_code8 = 1e9 / (2 * 3.14159265 * f8)
echo "tau_ns_code8 = $&tau_ns_code8"
let z9 = mag(v(pp9) - v(pn9)) / 1e-6
meas ac r9 find z9 at=1e6
meas ac f9 when z9=r9*0.7071
let tau_ns_code9 = 1e9 / (2 * 3.14159265 * f9)
echo "tau_ns_code9 = $&tau_ns_code9"
let z10 = mag(v(pp10) - v(pn10)) / 1e-6
meas ac r10 find z10 at=1e6
meas ac f10 when z10=r10*0.7071
let tau_ns_code10 = 1e9 / (2 * 3.14159265 * f10)
echo "tau_ns_code10 = $&tau_ns_code10"
let z11 = mag(v(pp11) - v(pn11)) / 1e-6
meas ac r11 find z11 at=1e6
meas ac f11 when z11=r11*0.7071
let tau_ns_code11 = 1e9 / (2 * 3.14159265 * f11)
echo "tau_ns_code11 = $&tau_ns_code11"
let z12 = mag(v(pp12) - v(pn12)) / 1e-6
meas ac r12 find z12 at=1e6
meas ac f12 when z12=r12*0.7071
let tau_ns_code12 = 1e9 / (2 * 3.14159265 * f12)
echo "tau_ns_code12 = $&tau_ns_code12"
let z13 = mag(v(pp13) - v(pn13)) / 1e-6
meas ac r13 find z13 at=1e6
meas ac f13 when z13=r13*0.7071
let tau_ns_code13 = 1e9 / (2 * 3.14159265 * f13)
echo "tau_ns_code13 = $&tau_ns_code13"
let z14 = mag(v(pp14) - v(pn14)) / 1e-6
meas ac r14 find z14 at=1e6
meas ac f14 when z14=r14*0.7071
let tau_ns_code14 = 1e9 / (2 * 3.14159265 * f14)
echo "tau_ns_code14 = $&tau_ns_code14"
let z15 = mag(v(pp15) - v(pn15)) / 1e-6
meas ac r15 find z15 at=1e6
meas ac f15 when z15=r15*0.7071
let tau_ns_code15 = 1e9 / (2 * 3.14159265 * f15)
echo "tau_ns_code15 = $&tau_ns_code15"
let gm_gain = mag((v(op15) - v(on15)) / (v(pp15) - v(pn15)))
meas ac gm_gain_dc find gm_gain at=1e6
let step_min = 100
let step_max = 0
let step = tau_ns_code1 / tau_ns_code0 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code2 / tau_ns_code1 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code3 / tau_ns_code2 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code4 / tau_ns_code3 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code5 / tau_ns_code4 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code6 / tau_ns_code5 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code7 / tau_ns_code6 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code8 / tau_ns_code7 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code9 / tau_ns_code8 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code10 / tau_ns_code9 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code11 / tau_ns_code10 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code12 / tau_ns_code11 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code13 / tau_ns_code12 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code14 / tau_ns_code13 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step = tau_ns_code15 / tau_ns_code14 - 1
let step_min = min(step_min, step)
let step_max = max(step_max, step)
let step_min_pct = step_min * 100
let step_max_pct = step_max * 100
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
.endc
