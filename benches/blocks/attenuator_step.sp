* attenuator_step: pad step through the pad cell and attenuator into the real preamp, settling and VREF disturbance
vd vdd 0 {vdd}
vq vddq 0 {vddq}
vcal cal 0 0

* BIAS
* The strobe output sinks into a diode like that of its own block.
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* PAD SIDE
* Pad step from 0.49 vddq to vddq with a 50 ps edge, from 25 ohm (channel against the termination), through the pad cell.
vsrc src 0 pwl(0 {0.49*vddq} 1n {0.49*vddq} 1.05n {vddq})
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
xatt inner out vdd 0 cal attenuator

* SUMMING NODE
* VREF at code 35 (0.74 vddq pad-referred), the mission level.
xladder vddq 0 vddq vddq 0 0 0 vddq vref vref_ladder
* DAC idle with the decision held low, longest pole code.
xsum out vref outp outn 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd ib_pre ib_dac ib_pole sumnode
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

.tran 2p 40n
.control
run
let step = v(out) - v(out)[0]
let total = step[length(step)-1]
meas tran out_1ui find step at=1.65n
meas tran out_2ui find step at=2.275n
meas tran out_4ui find step at=3.525n
meas tran out_8ui find step at=6.025n
meas tran vref_peak max v(vref) from=1n to=40n
meas tran vref_start find v(vref) at=0.9n
let error_1ui = 100*(out_1ui/total - 1)
let error_2ui = 100*(out_2ui/total - 1)
let error_4ui = 100*(out_4ui/total - 1)
let error_8ui = 100*(out_8ui/total - 1)
let vref_mv = 1000*(vref_peak - vref_start)
echo "attenuator_step_error_1ui_pct = $&error_1ui"
echo "attenuator_step_error_2ui_pct = $&error_2ui"
echo "attenuator_step_error_4ui_pct = $&error_4ui"
echo "attenuator_step_error_8ui_pct = $&error_8ui"
echo "attenuator_step_vref_mv = $&vref_mv"
.endc
.end
