tailpole_tau: differential time constant of the pole network at every pole code, from its impedance

* Sixteen summing nodes with the DAC idle, one at each pole code. The test currents enter the pole nodes by
* their hierarchical names (xsum0.polep), which the schematic and the extracted netlist share because polep and
* polen are nets of sumnode itself and are labelled in its top cell.

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0

* ATTENUATED VREF
* Every preamp input sits at the attenuated VREF level.
xrvref1 vrefsrc vrefatt vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xrvref2 vrefatt vss vss sky130_fd_pr__res_high_po w=0.69 l=2.6
xcvref vrefatt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vvref vrefsrc 0 {0.745*vddq}

* BIAS
* One bias cell for each copy, so every preamp, Gm pair and DAC mirror gets its own 20 uA.

* POLE CODE 0
xbias0 vdd vss vss ib_pre0 ib_dac0 ib_pole0 ib_y0 bias
xsum0 vrefatt vrefatt op0 on0 vss vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss ib_pre0 ib_dac0 ib_pole0 sumnode
ip0 vss xsum0.polep dc 0 ac 0.5u
in0 vss xsum0.polen dc 0 ac -0.5u
cw_op0 op0 vss 75f ; wire, est. with five slicer inputs
cw_on0 on0 vss 75f ; wire, est. with five slicer inputs
xly0 ib_y0 ib_y0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 1
xbias1 vdd vss vss ib_pre1 ib_dac1 ib_pole1 ib_y1 bias
xsum1 vrefatt vrefatt op1 on1 vss vdd vdd vss vss vss vss vss vss vss vss vdd vss vss vss ib_pre1 ib_dac1 ib_pole1 sumnode
ip1 vss xsum1.polep dc 0 ac 0.5u
in1 vss xsum1.polen dc 0 ac -0.5u
cw_op1 op1 vss 75f ; wire, est. with five slicer inputs
cw_on1 on1 vss 75f ; wire, est. with five slicer inputs
xly1 ib_y1 ib_y1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 2
xbias2 vdd vss vss ib_pre2 ib_dac2 ib_pole2 ib_y2 bias
xsum2 vrefatt vrefatt op2 on2 vss vdd vdd vss vss vss vss vss vss vss vss vss vdd vss vss ib_pre2 ib_dac2 ib_pole2 sumnode
ip2 vss xsum2.polep dc 0 ac 0.5u
in2 vss xsum2.polen dc 0 ac -0.5u
cw_op2 op2 vss 75f ; wire, est. with five slicer inputs
cw_on2 on2 vss 75f ; wire, est. with five slicer inputs
xly2 ib_y2 ib_y2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 3
xbias3 vdd vss vss ib_pre3 ib_dac3 ib_pole3 ib_y3 bias
xsum3 vrefatt vrefatt op3 on3 vss vdd vdd vss vss vss vss vss vss vss vss vdd vdd vss vss ib_pre3 ib_dac3 ib_pole3 sumnode
ip3 vss xsum3.polep dc 0 ac 0.5u
in3 vss xsum3.polen dc 0 ac -0.5u
cw_op3 op3 vss 75f ; wire, est. with five slicer inputs
cw_on3 on3 vss 75f ; wire, est. with five slicer inputs
xly3 ib_y3 ib_y3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 4
xbias4 vdd vss vss ib_pre4 ib_dac4 ib_pole4 ib_y4 bias
xsum4 vrefatt vrefatt op4 on4 vss vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss ib_pre4 ib_dac4 ib_pole4 sumnode
ip4 vss xsum4.polep dc 0 ac 0.5u
in4 vss xsum4.polen dc 0 ac -0.5u
cw_op4 op4 vss 75f ; wire, est. with five slicer inputs
cw_on4 on4 vss 75f ; wire, est. with five slicer inputs
xly4 ib_y4 ib_y4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 5
xbias5 vdd vss vss ib_pre5 ib_dac5 ib_pole5 ib_y5 bias
xsum5 vrefatt vrefatt op5 on5 vss vdd vdd vss vss vss vss vss vss vss vss vdd vss vdd vss ib_pre5 ib_dac5 ib_pole5 sumnode
ip5 vss xsum5.polep dc 0 ac 0.5u
in5 vss xsum5.polen dc 0 ac -0.5u
cw_op5 op5 vss 75f ; wire, est. with five slicer inputs
cw_on5 on5 vss 75f ; wire, est. with five slicer inputs
xly5 ib_y5 ib_y5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 6
xbias6 vdd vss vss ib_pre6 ib_dac6 ib_pole6 ib_y6 bias
xsum6 vrefatt vrefatt op6 on6 vss vdd vdd vss vss vss vss vss vss vss vss vss vdd vdd vss ib_pre6 ib_dac6 ib_pole6 sumnode
ip6 vss xsum6.polep dc 0 ac 0.5u
in6 vss xsum6.polen dc 0 ac -0.5u
cw_op6 op6 vss 75f ; wire, est. with five slicer inputs
cw_on6 on6 vss 75f ; wire, est. with five slicer inputs
xly6 ib_y6 ib_y6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 7
xbias7 vdd vss vss ib_pre7 ib_dac7 ib_pole7 ib_y7 bias
xsum7 vrefatt vrefatt op7 on7 vss vdd vdd vss vss vss vss vss vss vss vss vdd vdd vdd vss ib_pre7 ib_dac7 ib_pole7 sumnode
ip7 vss xsum7.polep dc 0 ac 0.5u
in7 vss xsum7.polen dc 0 ac -0.5u
cw_op7 op7 vss 75f ; wire, est. with five slicer inputs
cw_on7 on7 vss 75f ; wire, est. with five slicer inputs
xly7 ib_y7 ib_y7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 8
xbias8 vdd vss vss ib_pre8 ib_dac8 ib_pole8 ib_y8 bias
xsum8 vrefatt vrefatt op8 on8 vss vdd vdd vss vss vss vss vss vss vss vss vss vss vss vdd ib_pre8 ib_dac8 ib_pole8 sumnode
ip8 vss xsum8.polep dc 0 ac 0.5u
in8 vss xsum8.polen dc 0 ac -0.5u
cw_op8 op8 vss 75f ; wire, est. with five slicer inputs
cw_on8 on8 vss 75f ; wire, est. with five slicer inputs
xly8 ib_y8 ib_y8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 9
xbias9 vdd vss vss ib_pre9 ib_dac9 ib_pole9 ib_y9 bias
xsum9 vrefatt vrefatt op9 on9 vss vdd vdd vss vss vss vss vss vss vss vss vdd vss vss vdd ib_pre9 ib_dac9 ib_pole9 sumnode
ip9 vss xsum9.polep dc 0 ac 0.5u
in9 vss xsum9.polen dc 0 ac -0.5u
cw_op9 op9 vss 75f ; wire, est. with five slicer inputs
cw_on9 on9 vss 75f ; wire, est. with five slicer inputs
xly9 ib_y9 ib_y9 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 10
xbias10 vdd vss vss ib_pre10 ib_dac10 ib_pole10 ib_y10 bias
xsum10 vrefatt vrefatt op10 on10 vss vdd vdd vss vss vss vss vss vss vss vss vss vdd vss vdd ib_pre10 ib_dac10 ib_pole10 sumnode
ip10 vss xsum10.polep dc 0 ac 0.5u
in10 vss xsum10.polen dc 0 ac -0.5u
cw_op10 op10 vss 75f ; wire, est. with five slicer inputs
cw_on10 on10 vss 75f ; wire, est. with five slicer inputs
xly10 ib_y10 ib_y10 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 11
xbias11 vdd vss vss ib_pre11 ib_dac11 ib_pole11 ib_y11 bias
xsum11 vrefatt vrefatt op11 on11 vss vdd vdd vss vss vss vss vss vss vss vss vdd vdd vss vdd ib_pre11 ib_dac11 ib_pole11 sumnode
ip11 vss xsum11.polep dc 0 ac 0.5u
in11 vss xsum11.polen dc 0 ac -0.5u
cw_op11 op11 vss 75f ; wire, est. with five slicer inputs
cw_on11 on11 vss 75f ; wire, est. with five slicer inputs
xly11 ib_y11 ib_y11 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 12
xbias12 vdd vss vss ib_pre12 ib_dac12 ib_pole12 ib_y12 bias
xsum12 vrefatt vrefatt op12 on12 vss vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vdd ib_pre12 ib_dac12 ib_pole12 sumnode
ip12 vss xsum12.polep dc 0 ac 0.5u
in12 vss xsum12.polen dc 0 ac -0.5u
cw_op12 op12 vss 75f ; wire, est. with five slicer inputs
cw_on12 on12 vss 75f ; wire, est. with five slicer inputs
xly12 ib_y12 ib_y12 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 13
xbias13 vdd vss vss ib_pre13 ib_dac13 ib_pole13 ib_y13 bias
xsum13 vrefatt vrefatt op13 on13 vss vdd vdd vss vss vss vss vss vss vss vss vdd vss vdd vdd ib_pre13 ib_dac13 ib_pole13 sumnode
ip13 vss xsum13.polep dc 0 ac 0.5u
in13 vss xsum13.polen dc 0 ac -0.5u
cw_op13 op13 vss 75f ; wire, est. with five slicer inputs
cw_on13 on13 vss 75f ; wire, est. with five slicer inputs
xly13 ib_y13 ib_y13 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 14
xbias14 vdd vss vss ib_pre14 ib_dac14 ib_pole14 ib_y14 bias
xsum14 vrefatt vrefatt op14 on14 vss vdd vdd vss vss vss vss vss vss vss vss vss vdd vdd vdd ib_pre14 ib_dac14 ib_pole14 sumnode
ip14 vss xsum14.polep dc 0 ac 0.5u
in14 vss xsum14.polen dc 0 ac -0.5u
cw_op14 op14 vss 75f ; wire, est. with five slicer inputs
cw_on14 on14 vss 75f ; wire, est. with five slicer inputs
xly14 ib_y14 ib_y14 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* POLE CODE 15
xbias15 vdd vss vss ib_pre15 ib_dac15 ib_pole15 ib_y15 bias
xsum15 vrefatt vrefatt op15 on15 vss vdd vdd vss vss vss vss vss vss vss vss vdd vdd vdd vdd ib_pre15 ib_dac15 ib_pole15 sumnode
ip15 vss xsum15.polep dc 0 ac 0.5u
in15 vss xsum15.polen dc 0 ac -0.5u
cw_op15 op15 vss 75f ; wire, est. with five slicer inputs
cw_on15 on15 vss 75f ; wire, est. with five slicer inputs
xly15 ib_y15 ib_y15 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

.control
op
let pole_cm = v(xsum15.polep)
echo "pole_cm = $&pole_cm"
ac dec 20 1e6 1e9
let z0 = mag(v(xsum0.polep) - v(xsum0.polen)) / 1e-6
meas ac r0 find z0 at=1e6
meas ac f0 when z0=r0*0.7071
let tau_ns_code0 = 1e9 / (2 * 3.14159265 * f0)
echo "tau_ns_code0 = $&tau_ns_code0"
let z1 = mag(v(xsum1.polep) - v(xsum1.polen)) / 1e-6
meas ac r1 find z1 at=1e6
meas ac f1 when z1=r1*0.7071
let tau_ns_code1 = 1e9 / (2 * 3.14159265 * f1)
echo "tau_ns_code1 = $&tau_ns_code1"
let z2 = mag(v(xsum2.polep) - v(xsum2.polen)) / 1e-6
meas ac r2 find z2 at=1e6
meas ac f2 when z2=r2*0.7071
let tau_ns_code2 = 1e9 / (2 * 3.14159265 * f2)
echo "tau_ns_code2 = $&tau_ns_code2"
let z3 = mag(v(xsum3.polep) - v(xsum3.polen)) / 1e-6
meas ac r3 find z3 at=1e6
meas ac f3 when z3=r3*0.7071
let tau_ns_code3 = 1e9 / (2 * 3.14159265 * f3)
echo "tau_ns_code3 = $&tau_ns_code3"
let z4 = mag(v(xsum4.polep) - v(xsum4.polen)) / 1e-6
meas ac r4 find z4 at=1e6
meas ac f4 when z4=r4*0.7071
let tau_ns_code4 = 1e9 / (2 * 3.14159265 * f4)
echo "tau_ns_code4 = $&tau_ns_code4"
let z5 = mag(v(xsum5.polep) - v(xsum5.polen)) / 1e-6
meas ac r5 find z5 at=1e6
meas ac f5 when z5=r5*0.7071
let tau_ns_code5 = 1e9 / (2 * 3.14159265 * f5)
echo "tau_ns_code5 = $&tau_ns_code5"
let z6 = mag(v(xsum6.polep) - v(xsum6.polen)) / 1e-6
meas ac r6 find z6 at=1e6
meas ac f6 when z6=r6*0.7071
let tau_ns_code6 = 1e9 / (2 * 3.14159265 * f6)
echo "tau_ns_code6 = $&tau_ns_code6"
let z7 = mag(v(xsum7.polep) - v(xsum7.polen)) / 1e-6
meas ac r7 find z7 at=1e6
meas ac f7 when z7=r7*0.7071
let tau_ns_code7 = 1e9 / (2 * 3.14159265 * f7)
echo "tau_ns_code7 = $&tau_ns_code7"
let z8 = mag(v(xsum8.polep) - v(xsum8.polen)) / 1e-6
meas ac r8 find z8 at=1e6
meas ac f8 when z8=r8*0.7071
let tau_ns_code8 = 1e9 / (2 * 3.14159265 * f8)
echo "tau_ns_code8 = $&tau_ns_code8"
let z9 = mag(v(xsum9.polep) - v(xsum9.polen)) / 1e-6
meas ac r9 find z9 at=1e6
meas ac f9 when z9=r9*0.7071
let tau_ns_code9 = 1e9 / (2 * 3.14159265 * f9)
echo "tau_ns_code9 = $&tau_ns_code9"
let z10 = mag(v(xsum10.polep) - v(xsum10.polen)) / 1e-6
meas ac r10 find z10 at=1e6
meas ac f10 when z10=r10*0.7071
let tau_ns_code10 = 1e9 / (2 * 3.14159265 * f10)
echo "tau_ns_code10 = $&tau_ns_code10"
let z11 = mag(v(xsum11.polep) - v(xsum11.polen)) / 1e-6
meas ac r11 find z11 at=1e6
meas ac f11 when z11=r11*0.7071
let tau_ns_code11 = 1e9 / (2 * 3.14159265 * f11)
echo "tau_ns_code11 = $&tau_ns_code11"
let z12 = mag(v(xsum12.polep) - v(xsum12.polen)) / 1e-6
meas ac r12 find z12 at=1e6
meas ac f12 when z12=r12*0.7071
let tau_ns_code12 = 1e9 / (2 * 3.14159265 * f12)
echo "tau_ns_code12 = $&tau_ns_code12"
let z13 = mag(v(xsum13.polep) - v(xsum13.polen)) / 1e-6
meas ac r13 find z13 at=1e6
meas ac f13 when z13=r13*0.7071
let tau_ns_code13 = 1e9 / (2 * 3.14159265 * f13)
echo "tau_ns_code13 = $&tau_ns_code13"
let z14 = mag(v(xsum14.polep) - v(xsum14.polen)) / 1e-6
meas ac r14 find z14 at=1e6
meas ac f14 when z14=r14*0.7071
let tau_ns_code14 = 1e9 / (2 * 3.14159265 * f14)
echo "tau_ns_code14 = $&tau_ns_code14"
let z15 = mag(v(xsum15.polep) - v(xsum15.polen)) / 1e-6
meas ac r15 find z15 at=1e6
meas ac f15 when z15=r15*0.7071
let tau_ns_code15 = 1e9 / (2 * 3.14159265 * f15)
echo "tau_ns_code15 = $&tau_ns_code15"
let gm_gain = mag((v(op15) - v(on15)) / (v(xsum15.polep) - v(xsum15.polen)))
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
