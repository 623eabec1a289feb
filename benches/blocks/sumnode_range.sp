sumnode_range: realised h2 and DAC headroom at the longest pole, full amplitude

* Written by python -m model.blocks.sumnode from the circuit of bench sumnode_dr5, at pole code 15 and
* the decision path's latest d_full transition for the supply, so that row tail_range costs one run.

vpc0 pc0 0 {vdd}
vpc1 pc1 0 {vdd}
vpc2 pc2 0 {vdd}
vpc3 pc3 0 {vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhigh hi 0 {vdd}

* STROBE BIAS LOAD
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* ATTENUATED VREF
xrvref1 vrefsrc vrefatt vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xrvref2 vrefatt vss vss sky130_fd_pr__res_high_po w=0.69 l=2.6
xcvref vrefatt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vvref vrefsrc 0 {0.745*vddq}
cw_inn vrefatt vss 30f ; wire, est.

.param dac_cross_ps = {vdd < 1.75 ? 731 : (vdd < 1.85 ? 559 : 427)}

* AMPLITUDE
* Enabled with the first decision, so the pole starts from the balanced operating point.
vamp amp_src 0 pwl(0 0 {dac_cross_ps*1e-12+4.3000e-10} 0 {dac_cross_ps*1e-12+4.7000e-10} {vdd})

* DECISIONS
vsrc_pa srcpa 0 pwl(0 0 {dac_cross_ps*1e-12+1.0750e-09} 0 {dac_cross_ps*1e-12+1.1150e-09} {vdd} {dac_cross_ps*1e-12+1.7000e-09} {vdd} {dac_cross_ps*1e-12+1.7400e-09} 0 {dac_cross_ps*1e-12+2.3250e-09} 0 {dac_cross_ps*1e-12+2.3650e-09} {vdd} {dac_cross_ps*1e-12+2.9500e-09} {vdd} {dac_cross_ps*1e-12+2.9900e-09} 0 {dac_cross_ps*1e-12+3.5750e-09} 0 {dac_cross_ps*1e-12+3.6150e-09} {vdd} {dac_cross_ps*1e-12+4.2000e-09} {vdd} {dac_cross_ps*1e-12+4.2400e-09} 0 {dac_cross_ps*1e-12+4.8250e-09} 0 {dac_cross_ps*1e-12+4.8650e-09} {vdd} {dac_cross_ps*1e-12+5.4500e-09} {vdd} {dac_cross_ps*1e-12+5.4900e-09} 0 {dac_cross_ps*1e-12+6.0750e-09} 0 {dac_cross_ps*1e-12+6.1150e-09} {vdd} {dac_cross_ps*1e-12+6.7000e-09} {vdd} {dac_cross_ps*1e-12+6.7400e-09} 0 {dac_cross_ps*1e-12+7.3250e-09} 0 {dac_cross_ps*1e-12+7.3650e-09} {vdd} {dac_cross_ps*1e-12+7.9500e-09} {vdd} {dac_cross_ps*1e-12+7.9900e-09} 0 {dac_cross_ps*1e-12+8.5750e-09} 0 {dac_cross_ps*1e-12+8.6150e-09} {vdd} {dac_cross_ps*1e-12+9.2000e-09} {vdd} {dac_cross_ps*1e-12+9.2400e-09} 0 {dac_cross_ps*1e-12+9.8250e-09} 0 {dac_cross_ps*1e-12+9.8650e-09} {vdd})
vsrc_na srcna 0 pwl(0 {vdd} {dac_cross_ps*1e-12+1.0750e-09} {vdd} {dac_cross_ps*1e-12+1.1150e-09} 0 {dac_cross_ps*1e-12+1.7000e-09} 0 {dac_cross_ps*1e-12+1.7400e-09} {vdd} {dac_cross_ps*1e-12+2.3250e-09} {vdd} {dac_cross_ps*1e-12+2.3650e-09} 0 {dac_cross_ps*1e-12+2.9500e-09} 0 {dac_cross_ps*1e-12+2.9900e-09} {vdd} {dac_cross_ps*1e-12+3.5750e-09} {vdd} {dac_cross_ps*1e-12+3.6150e-09} 0 {dac_cross_ps*1e-12+4.2000e-09} 0 {dac_cross_ps*1e-12+4.2400e-09} {vdd} {dac_cross_ps*1e-12+4.8250e-09} {vdd} {dac_cross_ps*1e-12+4.8650e-09} 0 {dac_cross_ps*1e-12+5.4500e-09} 0 {dac_cross_ps*1e-12+5.4900e-09} {vdd} {dac_cross_ps*1e-12+6.0750e-09} {vdd} {dac_cross_ps*1e-12+6.1150e-09} 0 {dac_cross_ps*1e-12+6.7000e-09} 0 {dac_cross_ps*1e-12+6.7400e-09} {vdd} {dac_cross_ps*1e-12+7.3250e-09} {vdd} {dac_cross_ps*1e-12+7.3650e-09} 0 {dac_cross_ps*1e-12+7.9500e-09} 0 {dac_cross_ps*1e-12+7.9900e-09} {vdd} {dac_cross_ps*1e-12+8.5750e-09} {vdd} {dac_cross_ps*1e-12+8.6150e-09} 0 {dac_cross_ps*1e-12+9.2000e-09} 0 {dac_cross_ps*1e-12+9.2400e-09} {vdd} {dac_cross_ps*1e-12+9.8250e-09} {vdd} {dac_cross_ps*1e-12+9.8650e-09} 0)
vsrc_pb srcpb 0 pwl(0 0 {dac_cross_ps*1e-12+1.0750e-09} 0 {dac_cross_ps*1e-12+1.1150e-09} {vdd} {dac_cross_ps*1e-12+2.9500e-09} {vdd} {dac_cross_ps*1e-12+2.9900e-09} 0 {dac_cross_ps*1e-12+3.5750e-09} 0 {dac_cross_ps*1e-12+3.6150e-09} {vdd} {dac_cross_ps*1e-12+4.2000e-09} {vdd} {dac_cross_ps*1e-12+4.2400e-09} 0 {dac_cross_ps*1e-12+4.8250e-09} 0 {dac_cross_ps*1e-12+4.8650e-09} {vdd} {dac_cross_ps*1e-12+5.4500e-09} {vdd} {dac_cross_ps*1e-12+5.4900e-09} 0 {dac_cross_ps*1e-12+6.0750e-09} 0 {dac_cross_ps*1e-12+6.1150e-09} {vdd} {dac_cross_ps*1e-12+6.7000e-09} {vdd} {dac_cross_ps*1e-12+6.7400e-09} 0 {dac_cross_ps*1e-12+7.3250e-09} 0 {dac_cross_ps*1e-12+7.3650e-09} {vdd} {dac_cross_ps*1e-12+7.9500e-09} {vdd} {dac_cross_ps*1e-12+7.9900e-09} 0 {dac_cross_ps*1e-12+8.5750e-09} 0 {dac_cross_ps*1e-12+8.6150e-09} {vdd} {dac_cross_ps*1e-12+9.2000e-09} {vdd} {dac_cross_ps*1e-12+9.2400e-09} 0 {dac_cross_ps*1e-12+9.8250e-09} 0 {dac_cross_ps*1e-12+9.8650e-09} {vdd})
vsrc_nb srcnb 0 pwl(0 {vdd} {dac_cross_ps*1e-12+1.0750e-09} {vdd} {dac_cross_ps*1e-12+1.1150e-09} 0 {dac_cross_ps*1e-12+2.9500e-09} 0 {dac_cross_ps*1e-12+2.9900e-09} {vdd} {dac_cross_ps*1e-12+3.5750e-09} {vdd} {dac_cross_ps*1e-12+3.6150e-09} 0 {dac_cross_ps*1e-12+4.2000e-09} 0 {dac_cross_ps*1e-12+4.2400e-09} {vdd} {dac_cross_ps*1e-12+4.8250e-09} {vdd} {dac_cross_ps*1e-12+4.8650e-09} 0 {dac_cross_ps*1e-12+5.4500e-09} 0 {dac_cross_ps*1e-12+5.4900e-09} {vdd} {dac_cross_ps*1e-12+6.0750e-09} {vdd} {dac_cross_ps*1e-12+6.1150e-09} 0 {dac_cross_ps*1e-12+6.7000e-09} 0 {dac_cross_ps*1e-12+6.7400e-09} {vdd} {dac_cross_ps*1e-12+7.3250e-09} {vdd} {dac_cross_ps*1e-12+7.3650e-09} 0 {dac_cross_ps*1e-12+7.9500e-09} 0 {dac_cross_ps*1e-12+7.9900e-09} {vdd} {dac_cross_ps*1e-12+8.5750e-09} {vdd} {dac_cross_ps*1e-12+8.6150e-09} 0 {dac_cross_ps*1e-12+9.2000e-09} 0 {dac_cross_ps*1e-12+9.2400e-09} {vdd} {dac_cross_ps*1e-12+9.8250e-09} {vdd} {dac_cross_ps*1e-12+9.8650e-09} 0)
vsrc_pc srcpc 0 pwl(0 0 {dac_cross_ps*1e-12+1.0750e-09} 0 {dac_cross_ps*1e-12+1.1150e-09} {vdd})
vsrc_nc srcnc 0 pwl(0 {vdd} {dac_cross_ps*1e-12+1.0750e-09} {vdd} {dac_cross_ps*1e-12+1.1150e-09} 0)

* COPY A
xrdpa srcpa dpa vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrdna srcna dna vss sky130_fd_pr__res_high_po w=1.41 l=1.4
cw_dpa dpa vss 30f ; wire, est. d_full route and dfe_select output
cw_dna dna vss 30f ; wire, est.
xrampa amp_src ampa vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa vdd vss vss ib_prea ib_daca ib_polea ib_strobe bias
xsuma vrefatt vrefatt opa ona dpa dna vdd vss vss ampa ampa ampa ampa ampa ampa pc0 pc1 pc2 pc3 ib_prea ib_daca ib_polea sumnode
cw_opa opa vss 75f ; wire, est. with five slicer inputs
cw_ona ona vss 75f ; wire, est. with five slicer inputs

* COPY B
xrdpb srcpb dpb vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrdnb srcnb dnb vss sky130_fd_pr__res_high_po w=1.41 l=1.4
cw_dpb dpb vss 30f ; wire, est. d_full route and dfe_select output
cw_dnb dnb vss 30f ; wire, est.
xrampb amp_src ampb vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb vdd vss vss ib_preb ib_dacb ib_poleb ib_strobe bias
xsumb vrefatt vrefatt opb onb dpb dnb vdd vss vss ampb ampb ampb ampb ampb ampb pc0 pc1 pc2 pc3 ib_preb ib_dacb ib_poleb sumnode
cw_opb opb vss 75f ; wire, est. with five slicer inputs
cw_onb onb vss 75f ; wire, est. with five slicer inputs

* COPY C
xrdpc srcpc dpc vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrdnc srcnc dnc vss sky130_fd_pr__res_high_po w=1.41 l=1.4
cw_dpc dpc vss 30f ; wire, est. d_full route and dfe_select output
cw_dnc dnc vss 30f ; wire, est.
xrampc amp_src ampc vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasc vdd vss vss ib_prec ib_dacc ib_polec ib_strobe bias
xsumc vrefatt vrefatt opc onc dpc dnc vdd vss vss ampc ampc ampc ampc ampc ampc pc0 pc1 pc2 pc3 ib_prec ib_dacc ib_polec sumnode
cw_opc opc vss 75f ; wire, est. with five slicer inputs
cw_onc onc vss 75f ; wire, est. with five slicer inputs

.options klu
.tran 1e-11 9.3500e-09

.control
save v(vdd) v(opa) v(ona) v(opb) v(onb) v(xsumc.xtaildac.src5a) v(xsumc.xtaildac.src5b)
run
let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500
meas tran h2_longest_mv find tail at=3.0000e-09
meas tran h3_longest_mv find tail at=3.6250e-09
let vsd_a = v(vdd) - v(xsumc.xtaildac.src5a)
let vsd_b = v(vdd) - v(xsumc.xtaildac.src5b)
meas tran vsd_a_min min vsd_a
meas tran vsd_b_min min vsd_b
let dac_source_vsd_min = min(vsd_a_min, vsd_b_min)
echo "dac_source_vsd_min_v = $&dac_source_vsd_min"
.endc
