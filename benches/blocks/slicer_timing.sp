slicer_timing: clock to output at 5 mV, sampling instant, clk pin charge and supply current
.param tstep=1.5n

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vgnd vss 0 0
vcm cm 0 0.45
vt0 tlo 0 0
vt1 thi 0 {vdd}

* CLOCK
* Rising edges at 0.2, 1.45, 2.7, 3.95 and 5.2 ns, through two kit inverters for each slicer.
vck ck0 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)

* CLOCK TO OUTPUT AT 5 MV
* The input changes sign in every low phase, so every edge from the second on makes the outputs toggle.
vqd qd 0 pwl(0 0.455 1.0n 0.455 1.05n 0.445 2.25n 0.445 2.3n 0.455 3.5n 0.455 3.55n 0.445 4.75n 0.445 4.8n 0.455)
xqa1 qck_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xqa2 qck_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xqb1 qck qck_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xqb2 qck qck_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vqpin qck qck_pin 0
xqrp qd qinp vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrn cm qinn vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrrp cm qrefp vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrrn cm qrefn vss sky130_fd_pr__res_high_po w=1.41 l=1
xq qinp qinn qrefp qrefn qck_pin qoutp qoutn vdd_dut vss tlo tlo tlo tlo tlo thi slicer
cw_qp qoutp vss 8f ; dfe_select input, est.
cw_qn qoutn vss 8f ; dfe_select input, est.

* SAMPLING INSTANT
* A -10 mV to +10 mV step at tstep. The search moves it until the decision at the 1.45 ns edge flips.
vsd sd 0 pwl(0 0.44 {tstep} 0.44 {tstep+10p} 0.46)
xsa1 sck_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsa2 sck_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xsb1 sck sck_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xsb2 sck sck_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrp sd sinp vss sky130_fd_pr__res_high_po w=1.41 l=1
xsrn cm sinn vss sky130_fd_pr__res_high_po w=1.41 l=1
xsrrp cm srefp vss sky130_fd_pr__res_high_po w=1.41 l=1
xsrrn cm srefn vss sky130_fd_pr__res_high_po w=1.41 l=1
xs sinp sinn srefp srefn sck soutp soutn vdd vss tlo tlo tlo tlo tlo thi slicer
cw_sp soutp vss 8f ; dfe_select input, est.
cw_sn soutn vss 8f ; dfe_select input, est.

.control
set wr_singlescale
* search variables live in the const plot, so they outlast every run
let lower = 0
let upper = 0
let middle = 0
let decided = 0
let edge = 0
let n = 0
tran 2p 5.9n
let half = v(vdd)[0]/2

* clock to output, edges 1.45 to 5.2 ns
meas tran c1 when v(qck_pin)=half rise=2
meas tran c2 when v(qck_pin)=half rise=3
meas tran c3 when v(qck_pin)=half rise=4
meas tran c4 when v(qck_pin)=half rise=5
meas tran pf1 when v(qoutp)=half fall=1 from=1.45n
meas tran pr2 when v(qoutp)=half rise=1 from=2.7n
meas tran pf3 when v(qoutp)=half fall=1 from=3.95n
meas tran pr4 when v(qoutp)=half rise=1 from=5.2n
meas tran nr1 when v(qoutn)=half rise=1 from=1.45n
meas tran nf2 when v(qoutn)=half fall=1 from=2.7n
meas tran nr3 when v(qoutn)=half rise=1 from=3.95n
meas tran nf4 when v(qoutn)=half fall=1 from=5.2n
let clk_to_q_fall_ps = max(pf1 - c1, pf3 - c3)*1e12
let clk_to_q_rise_ps = max(pr2 - c2, pr4 - c4)*1e12
let clk_to_q_ps = max(clk_to_q_fall_ps, clk_to_q_rise_ps)
let clk_to_qn_rise_ps = max(nr1 - c1, nr3 - c3)*1e12
let clk_to_qn_fall_ps = max(nf2 - c2, nf4 - c4)*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_qn_rise_ps = $&clk_to_qn_rise_ps"
echo "clk_to_qn_fall_ps = $&clk_to_qn_fall_ps"

* clock edge and pin charge on the rising edge at 1.45 ns
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran e10 when v(qck_pin)=lo rise=2
meas tran e90 when v(qck_pin)=hi rise=2
let clk_edge_ps = (e90 - e10)*1e12
meas tran qpin integ i(vqpin) from=1.35n to=1.75n
let clk_pin_ff = qpin/v(vdd)[0]*1e15
echo "clk_edge_ps = $&clk_edge_ps"
echo "clk_pin_ff = $&clk_pin_ff"

* supply current over four cycles at 800 MHz
meas tran iavg avg i(vdut) from=1.45n to=5.45n
let slicer_supply_ua = -iavg*1e6
echo "slicer_supply_ua = $&slicer_supply_ua"

* sampling instant, by successive approximation of the step position
meas tran sclk when v(sck)=half rise=2
let edge = sclk
let lower = sclk - 100p
let upper = sclk + 300p
while n < 9
  let middle = (lower + upper)/2
  alterparam tstep = $&middle
  reset
  destroy all
  tran 2p 2.68n
  let decided = v(soutp)[length(v(soutp))-1] - v(soutn)[length(v(soutn))-1]
  if decided > 0
    let lower = middle
  else
    let upper = middle
  end
  let n = n + 1
end
let sampling_delay_ps = ((lower + upper)/2 + 5p - edge)*1e12
echo "sampling_delay_ps = $&sampling_delay_ps"
.endc
.end
