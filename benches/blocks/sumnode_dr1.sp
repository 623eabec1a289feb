sumnode_dr1: preamp and summing node gain and common mode with the attenuated pad at VDDQ and at 0.49 VDDQ

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhigh hi 0 {vdd}

* BIAS
xbias vdd vss vss ib_pre ib_dac ib_pole ib_strobe bias
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* SLICER LOAD
* Five slicers with their clocks held low and their references at the output common mode.
xrref_top vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref vss vss sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1 outp outn ref ref vss s1p s1n vdd vss vss vss vss vss vss hi slicer
xs2 outp outn ref ref vss s2p s2n vdd vss vss vss vss vss vss hi slicer
xs3 outp outn ref ref vss s3p s3n vdd vss vss vss vss vss vss hi slicer
xs4 outp outn ref ref vss s4p s4n vdd vss vss vss vss vss vss hi slicer
xs5 outp outn ref ref vss s5p s5n vdd vss vss vss vss vss vss hi slicer
cw_outp outp vss 25f ; wire, est. five slicers in a row
cw_outn outn vss 25f ; wire, est.

* ATTENUATED PAD AND VREF
* 50 ohm pad source, then a 3.5k/1.5k divider (a = 0.3) in place of the attenuator, compensated with the
* preamp input capacitance (about 0.36 pF) counted into its lower capacitor.
xrpad1 padsrc pad vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrpad2 padsrc pad vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xratt1 pad inp vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xratt2 inp vss vss sky130_fd_pr__res_high_po w=0.69 l=2.6
xcatt1 pad inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcatt2 inp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrvref1 vrefsrc vrefatt vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xrvref2 vrefatt vss vss sky130_fd_pr__res_high_po w=0.69 l=2.6
xcvref vrefatt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_inp inp vss 15f ; wire, est.
cw_inn vrefatt vss 30f ; wire, est.

* DUT
* DAC idle (amp 0), longest pole code, decision held low.
vpad padsrc 0 {vddq}
vvref vrefsrc 0 {0.745*vddq}
vdp dp 0 0
vdn dn 0 {vdd}
xsum inp vrefatt outp outn dp dn vdd vss vss vss vss vss vss vss vss hi hi hi hi ib_pre ib_dac ib_pole sumnode

.control
* PAD HIGH
op
let in_high = v(inp) - v(vrefatt)
let out_high = v(outp) - v(outn)
let cm_high = (v(outp) + v(outn)) / 2
let supply_high = -i(vsup)
set in_high_s = "$&in_high"
set out_high_s = "$&out_high"
set cm_high_s = "$&cm_high"
set supply_high_s = "$&supply_high"

* PAD LOW
alter vpad dc = {0.49*vddq}
op
let in_low = v(inp) - v(vrefatt)
let out_low = v(outp) - v(outn)
let cm_low = (v(outp) + v(outn)) / 2

let in_high = $in_high_s
let out_high = $out_high_s
let cm_high = $cm_high_s
let supply_high = $supply_high_s

* FIGURES
let gain = (out_high - out_low) / (in_high - in_low)
* The typical gain is this bench's figure at tt_025C_1v80.
let gain_typical = 1.602
let gain_deviation_pct = abs(gain / gain_typical - 1) * 100
let cm_min = min(cm_high, cm_low)
let cm_max = max(cm_high, cm_low)
echo "in_high = $&in_high"
echo "in_low = $&in_low"
echo "out_high = $&out_high"
echo "out_low = $&out_low"
echo "gain = $&gain"
echo "gain_deviation_pct = $&gain_deviation_pct"
echo "cm_min = $&cm_min"
echo "cm_max = $&cm_max"
echo "supply_high = $&supply_high"
.endc
