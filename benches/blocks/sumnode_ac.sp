sumnode_ac: differential gain of the summing node from the preamp pins at 800 MHz, five slicers as load
.include $ROOT/cells/bias.spice
.include $ROOT/cells/slicer.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhigh hi 0 {vdd}

* BIAS
xbias vdd vss vss ib_pre ib_dac ib_pole ib_strobe bias
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* INPUTS
* Both pins at the attenuated VREF level (0.3 of 0.745 VDDQ), each from 200 ohm, driven in antiphase.
vinp srcp 0 dc {0.2235*vddq} ac 0.5
vinn srcn 0 dc {0.2235*vddq} ac 0.5 180
xrsrcp srcp inp vss sky130_fd_pr__res_high_po w=2.85 l=0.5
xrsrcn srcn inn vss sky130_fd_pr__res_high_po w=2.85 l=0.5
cw_inp inp vss 15f ; wire, est.
cw_inn inn vss 30f ; wire, est.

* SLICER LOAD
* The lane's five slicers with their clocks held low, trims at mid-code and references at the output common mode.
xrref_top vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref vss vss sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs_ep outp outn ref ref vss s1p s1n vdd vss vss vss vss vss vss hi slicer
xs_em outp outn ref ref vss s2p s2n vdd vss vss vss vss vss vss hi slicer
xs_op outp outn ref ref vss s3p s3n vdd vss vss vss vss vss vss hi slicer
xs_om outp outn ref ref vss s4p s4n vdd vss vss vss vss vss vss hi slicer
xs_err outp outn ref ref vss s5p s5n vdd vss vss vss vss vss vss hi slicer
cw_outp outp vss 25f ; wire, est. five slicers in a row
cw_outn outn vss 25f ; wire, est.

* DUT
* DAC idle, decision held low, longest pole code.
vdp dp 0 0
vdn dn 0 {vdd}
xsum inp inn outp outn dp dn vdd vss vss vss vss vss vss vss vss hi hi hi hi ib_pre ib_dac ib_pole sumnode

.control
op
let cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&cm"

* The gain carries the sign of its low-frequency real part, so that swapped outputs fail the row.
ac dec 40 1e6 4e9
let transfer = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h = mag(transfer)
let h_real = real(transfer)
meas ac gain_dc find h at=1e6
meas ac gain_dc_real find h_real at=1e6
meas ac gain_800m_mag find h at=800e6
let gain_800m = gain_dc_real / abs(gain_dc_real) * gain_800m_mag
let peaking_db = 20 * log10(gain_800m_mag / gain_dc)
echo "gain_800m = $&gain_800m"
echo "peaking_db = $&peaking_db"
.endc
