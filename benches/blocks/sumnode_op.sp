sumnode_op: device operating points of the summing node at the VREF level and with the pad at VDDQ and 0.49 VDDQ

* Devices lose their names in the extracted netlist, so this bench runs on the schematic only (signoff sim
* --schematic, make sumnode-op). The circuit is that of sumnode_dr1 and preamp_ac.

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
* preamp input capacitance.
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
* DAC idle (amp 0) with the decision held low, longest pole code: the parked state of sumnode_dr5 and
* sumnode_range at time 0.
vpad padsrc 0 {0.745*vddq}
vvref vrefsrc 0 {0.745*vddq}
vdp dp 0 0
vdn dn 0 {vdd}
xsum inp vrefatt outp outn dp dn vdd vss vss vss vss vss vss vss vss hi hi hi hi ib_pre ib_dac ib_pole sumnode

.control
* PAD AT THE VREF LEVEL
op
let tail_vsd = min(abs(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vds]), abs(@m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vds]))
let tail_margin = tail_vsd - max(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vdsat], @m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vdsat])
let preamp_ma = (@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[id] + @m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[id]) * 1000
let dac_source_vdsat = max(@m.xsum.xtaildac.xmsrc5a.msky130_fd_pr__pfet_01v8[vdsat], @m.xsum.xtaildac.xmsrc5b.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail_vsd = $&tail_vsd"
echo "tail_margin = $&tail_margin"
echo "preamp_ma = $&preamp_ma"
echo "dac_source_vdsat_v = $&dac_source_vdsat"

* PAD HIGH
* Values are carried as strings, because a later operating point does not see this plot.
alter vpad dc = {vddq}
op
let m_pair_p = abs(@m.xsum.xpreamp.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xpreamp.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_pair_n = abs(@m.xsum.xpreamp.xminn.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xpreamp.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_tail_p = abs(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vdsat]
let m_tail_n = abs(@m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vdsat]
let m_gm_p = abs(@m.xsum.xtailpole.xmgmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xtailpole.xmgmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_gm_n = abs(@m.xsum.xtailpole.xmgmn.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xtailpole.xmgmn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_gmtail_p = abs(@m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vdsat]
let m_gmtail_n = abs(@m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vdsat]
let preamp_high = min(min(m_pair_p, m_pair_n), min(m_tail_p, m_tail_n))
let gm_high = min(min(m_gm_p, m_gm_n), min(m_gmtail_p, m_gmtail_n))
let tail_vsd_high = min(abs(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vds]), abs(@m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vds]))
let gm_tail_vsd_high = min(abs(@m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vds]), abs(@m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vds]))
echo "preamp_sat_margin_high = $&preamp_high"
echo "gm_sat_margin_high = $&gm_high"
set preamp_high_s = "$&preamp_high"
set gm_high_s = "$&gm_high"
set tail_vsd_high_s = "$&tail_vsd_high"
set gm_tail_vsd_high_s = "$&gm_tail_vsd_high"

* PAD LOW
alter vpad dc = {0.49*vddq}
op
let m_pair_p = abs(@m.xsum.xpreamp.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xpreamp.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_pair_n = abs(@m.xsum.xpreamp.xminn.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xpreamp.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_tail_p = abs(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vdsat]
let m_tail_n = abs(@m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vdsat]
let m_gm_p = abs(@m.xsum.xtailpole.xmgmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xtailpole.xmgmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_gm_n = abs(@m.xsum.xtailpole.xmgmn.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xsum.xtailpole.xmgmn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_gmtail_p = abs(@m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vdsat]
let m_gmtail_n = abs(@m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vds]) - @m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vdsat]
let preamp_low = min(min(m_pair_p, m_pair_n), min(m_tail_p, m_tail_n))
let gm_low = min(min(m_gm_p, m_gm_n), min(m_gmtail_p, m_gmtail_n))
let tail_vsd_low = min(abs(@m.xsum.xpreamp.xmtailp.msky130_fd_pr__pfet_01v8[vds]), abs(@m.xsum.xpreamp.xmtailn.msky130_fd_pr__pfet_01v8[vds]))
let gm_tail_vsd_low = min(abs(@m.xsum.xtailpole.xmtailp.msky130_fd_pr__pfet_01v8[vds]), abs(@m.xsum.xtailpole.xmtailn.msky130_fd_pr__pfet_01v8[vds]))
echo "preamp_sat_margin_low = $&preamp_low"
echo "gm_sat_margin_low = $&gm_low"

* FIGURES
let preamp_sat_margin = min(preamp_low, $preamp_high_s)
let gm_sat_margin = min(gm_low, $gm_high_s)
let tail_vsd_min = min(tail_vsd_low, $tail_vsd_high_s)
let gm_tail_vsd_min = min(gm_tail_vsd_low, $gm_tail_vsd_high_s)
echo "preamp_sat_margin = $&preamp_sat_margin"
echo "gm_sat_margin = $&gm_sat_margin"
echo "tail_vsd_min = $&tail_vsd_min"
echo "gm_tail_vsd_min = $&gm_tail_vsd_min"
.endc
