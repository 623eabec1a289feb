sumnode_dr4: summing node self-tail with the DAC idle, one-bit pulse, every pole code

* Copy a is the summing node alone: its inp is driven at the attenuated pad levels from 200 ohm, so that the
* response is the summing node's own. The attenuator's output impedance is about 800 ohm at 800 MHz and falls
* to 200 ohm only near 5 GHz, so copy a sees a sharper edge than the lane does. Copy b takes the
* same pulse at the pad from 25 ohm (a 50 ohm line into the 50 ohm termination) through the pad cell and the
* attenuator, for the front end as a whole. VREF comes from the ladder. h_k is read k UI after the peak of
* each copy's pulse response at the slicer inputs, and the largest |h2..h40| is printed against h0.

.param pb0 = 0
.param pb1 = 0
.param pb2 = 0
.param pb3 = 0

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhigh hi 0 {vdd}

* PULSE
* Pad at 0.49 VDDQ, one bit at VDDQ from 2 ns, 40 ps edges; copy a sees 0.3 of it.
vpad padsrc 0 pwl(0 {0.49*vddq} 2.0000e-09 {0.49*vddq} 2.0400e-09 {vddq} 2.6250e-09 {vddq} 2.6650e-09 {0.49*vddq})
vatt attsrc 0 pwl(0 {0.147*vddq} 2.0000e-09 {0.147*vddq} 2.0400e-09 {0.3*vddq} 2.6250e-09 {0.3*vddq} 2.6650e-09 {0.147*vddq})
xrsrca attsrc inpa vss sky130_fd_pr__res_high_po w=2.85 l=0.5
xrsrcb padsrc pad vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad pad_in vddq vss pad_esd
xatt pad_in inpb vdd vss vss attenuator
cw_inpa inpa vss 10f ; wire, est.

* VREF
* Code 37 is about 0.745 VDDQ at the pad.
xladder vddq vss hi vss hi vss vss hi vref vref_ladder
cw_vref vref vss 30f ; wire, est.

* POLE CODE
vpc0 pc0 0 {vdd*pb0}
vpc1 pc1 0 {vdd*pb1}
vpc2 pc2 0 {vdd*pb2}
vpc3 pc3 0 {vdd*pb3}

* SLICER REFERENCE
xrref_top vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref vss vss sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* COPIES
* DAC idle (amplitude 0), decision held low; five slicers each with clocks low and trims at mid-code.
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xbiasa vdd vss vss ib_prea ib_daca ib_polea ib_strobe bias
xsuma inpa vref outpa outna vss hi vdd vss vss vss vss vss vss vss vss pc0 pc1 pc2 pc3 ib_prea ib_daca ib_polea sumnode
cw_outpa outpa vss 25f ; wire, est. five slicers in a row
cw_outna outna vss 25f ; wire, est.
xsa1 outpa outna ref ref vss sa1p sa1n vdd vss vss vss vss vss vss hi slicer
xsa2 outpa outna ref ref vss sa2p sa2n vdd vss vss vss vss vss vss hi slicer
xsa3 outpa outna ref ref vss sa3p sa3n vdd vss vss vss vss vss vss hi slicer
xsa4 outpa outna ref ref vss sa4p sa4n vdd vss vss vss vss vss vss hi slicer
xsa5 outpa outna ref ref vss sa5p sa5n vdd vss vss vss vss vss vss hi slicer
xbiasb vdd vss vss ib_preb ib_dacb ib_poleb ib_strobe bias
xsumb inpb vref outpb outnb vss hi vdd vss vss vss vss vss vss vss vss pc0 pc1 pc2 pc3 ib_preb ib_dacb ib_poleb sumnode
cw_outpb outpb vss 25f ; wire, est. five slicers in a row
cw_outnb outnb vss 25f ; wire, est.
xsb1 outpb outnb ref ref vss sb1p sb1n vdd vss vss vss vss vss vss hi slicer
xsb2 outpb outnb ref ref vss sb2p sb2n vdd vss vss vss vss vss vss hi slicer
xsb3 outpb outnb ref ref vss sb3p sb3n vdd vss vss vss vss vss vss hi slicer
xsb4 outpb outnb ref ref vss sb4p sb4n vdd vss vss vss vss vss vss hi slicer
xsb5 outpb outnb ref ref vss sb5p sb5n vdd vss vss vss vss vss vss hi slicer

* The response is quiet after a few ns, so the step may grow to 50 ps there.
.options klu
.tran 10p 29n 0 50p

.control
save v(outpa) v(outna) v(outpb) v(outnb)
let worst_pct = 0
let worst_k = 0
let worst_code = 0
let front_end_pct = 0
let h0_min = 10
let code = 0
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

  * OWN TAIL
  let diff = v(outpa) - v(outna)
  meas tran base find diff at=1.9e-9
  let pulse = diff - base
  meas tran h0 max pulse from=2e-9 to=4e-9
  meas tran t_peak max_at pulse from=2e-9 to=4e-9
  let code_worst = 0
  let k = 2
  while k <= 40
    let t_k = t_peak + k * 625e-12
    meas tran h_k find pulse at=$&t_k
    let ratio = abs(h_k) / h0 * 100
    if ratio > code_worst
      let code_worst = ratio
    end
    if ratio > worst_pct
      let worst_pct = ratio
      let worst_k = k
      let worst_code = code
    end
    if k = 2
      let h2_pct = h_k / h0 * 100
    end
    let k = k + 1
  end
  if h0 < h0_min
    let h0_min = h0
  end
  echo "self_tail_pct_code{$&code} = $&code_worst"
  echo "h2_pct_code{$&code} = $&h2_pct"

  * WHOLE FRONT END
  let diff_b = v(outpb) - v(outnb)
  meas tran base_b find diff_b at=1.9e-9
  let pulse_b = diff_b - base_b
  meas tran h0_b max pulse_b from=2e-9 to=4e-9
  meas tran t_peak_b max_at pulse_b from=2e-9 to=4e-9
  let k = 2
  while k <= 40
    let t_k = t_peak_b + k * 625e-12
    meas tran h_k find pulse_b at=$&t_k
    let ratio = abs(h_k) / h0_b * 100
    if ratio > front_end_pct
      let front_end_pct = ratio
    end
    let k = k + 1
  end
  let code = code + 1
end
let h0_mv = h0_min * 1000
echo "h0_mv = $&h0_mv"
echo "self_tail_pct = $&worst_pct"
echo "self_tail_tap = $&worst_k"
echo "self_tail_code = $&worst_code"
echo "front_end_tail_pct = $&front_end_pct"
.endc
