sumnode_dr5: DAC and pole response at the sampling edges, every pole code, full amplitude

* Written by python -m model.blocks.sumnode, which builds the model's tail decks from the same copies.
* A decision of 1 at bit 2 on an alternating background (copy b) against the background alone (copy a):
* h_k is half the difference at the sampling edge of bit 2+k in mV, positive when the 1 lowers outp - outn.
* Copy c holds ones from bit 2 on for the DAC headroom at the longest pole. dac_cross_ps is the d_full
* crossing at the DAC pins after the sampling edge. The pole codes run at the decision path's latest
* transition for the supply (731 ps at 1.71 V, 559 ps at 1.8 V, 427 ps at 1.89 V). The last runs sweep it
* at the longest pole and give the latest crossing at which h2 stays at least h3, and at least 40 mV.

.param pb0 = 0
.param pb1 = 0
.param pb2 = 0
.param pb3 = 0
vpc0 pc0 0 {vdd*pb0}
vpc1 pc1 0 {vdd*pb1}
vpc2 pc2 0 {vdd*pb2}
vpc3 pc3 0 {vdd*pb3}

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
save v(vdd) v(opa) v(ona) v(opb) v(onb) v(dpa) v(xsumc.polep) v(xsumc.polen) v(xsumc.xtaildac.src5a) v(xsumc.xtaildac.src5b)
let h3_over_h2_max = 0
let h2_minus_h3_min = 1000
let cross_h2_h3 = 0
let cross_range = 0
let previous_x = 0
let previous_d = 0
let previous_r = 0
let code = 0

* Values from the operating point are carried as strings, because its plot is not seen from later runs.
op
let half = v(vdd) / 2
set half_v = "$&half"

* EVERY POLE CODE
while code < 16
  let b0 = floor(code / 1) - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  alterparam pb0 = $&b0
  alterparam pb1 = $&b1
  alterparam pb2 = $&b2
  alterparam pb3 = $&b3
  reset
  run
  let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500
  let k = 2
  while k <= 12
    let t_k = 1.7500e-09 + k * 6.2500e-10
    meas tran h_k find tail at=$&t_k
    echo "h{$&k}_code{$&code} = $&h_k"
    if k = 2
      let h2 = h_k
    end
    if k = 3
      let h3 = h_k
    end
    let k = k + 1
  end
  let ratio = h3 / h2
  if ratio > h3_over_h2_max
    let h3_over_h2_max = ratio
  end
  if h2 - h3 < h2_minus_h3_min
    let h2_minus_h3_min = h2 - h3
  end
  let code = code + 1
end

* LONGEST POLE AND HEADROOM
* The last run is code 15, and copy c holds ones from the flipped bit on. Its figures are printed here,
* because the plot of this run is not seen from the sweep's runs.
let h2_longest_mv = h2
meas tran dp_cross when v(dpa)=$half_v rise=1
let dac_cross_measured_ps = (dp_cross - 1.1250e-09) * 1e12
let vsd_a = v(vdd) - v(xsumc.xtaildac.src5a)
let vsd_b = v(vdd) - v(xsumc.xtaildac.src5b)
meas tran vsd_a_min min vsd_a
meas tran vsd_b_min min vsd_b
meas tran pole_max_v max v(xsumc.polep)
let dac_source_vsd_min = min(vsd_a_min, vsd_b_min)
echo "h2_longest_mv = $&h2_longest_mv"
echo "dac_cross_measured_ps = $&dac_cross_measured_ps"
echo "dac_source_vsd_min_v = $&dac_source_vsd_min"
echo "pole_max_v = $&pole_max_v"

* D_FULL CROSSING SWEEP AT THE LONGEST POLE
foreach crossing 450 500 550 600 650 700 750
  alterparam dac_cross_ps = $crossing
  reset
  run
  let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500
  meas tran h2_x find tail at=3.0000e-09
  meas tran h3_x find tail at=3.6250e-09
  let x = $crossing
  echo "h2_cross{$crossing}_mv = $&h2_x"
  echo "h3_cross{$crossing}_mv = $&h3_x"
  let d = h2_x - h3_x
  let r = h2_x - 40
  if d >= 0
    let cross_h2_h3 = x
  end
  if d < 0 & previous_d >= 0 & previous_x > 0
    let cross_h2_h3 = previous_x + (x - previous_x) * previous_d / (previous_d - d)
  end
  if r >= 0
    let cross_range = x
  end
  if r < 0 & previous_r >= 0 & previous_x > 0
    let cross_range = previous_x + (x - previous_x) * previous_r / (previous_r - r)
  end
  let previous_x = x
  let previous_d = d
  let previous_r = r
end

echo "h3_over_h2_max = $&h3_over_h2_max"
echo "h2_minus_h3_min_mv = $&h2_minus_h3_min"
echo "cross_limit_h2_h3_ps = $&cross_h2_h3"
echo "cross_limit_range_ps = $&cross_range"
.endc
