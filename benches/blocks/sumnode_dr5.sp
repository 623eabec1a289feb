sumnode_dr5: DAC and pole response at the sampling edges, every pole code, full amplitude

* The summing node wires the three listed leaves, so it is included here.
.include "cells/sumnode.spice"

* A decision of 1 at bit 2 on an alternating background (copy b) against the background alone (copy a).
* h_k is half the difference at the sampling edge of bit 2+k, positive when the 1 lowers outp - outn.
* Five slicer inputs are represented by their capacitance, to keep the 33 copies affordable.
* dp_delay_ps is the dp crossing of copy a, code 15, after the sampling edge of bit 2.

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

* SLICER REFERENCE
xrref_top vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref vss vss sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DRIVERS
.subckt bench_inv a y vdd vss wp=1.68 wn=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* AMPLITUDE
* Enabled with the first decision, so the pole starts from the balanced operating point.
vamp amp_src 0 pwl(0 0 1.0650e-09 0 1.1050e-09 {vdd})

* DECISIONS
vsrc_pa srcpa 0 pwl(0 0 1.6700e-09 0 1.7100e-09 {vdd} 2.2950e-09 {vdd} 2.3350e-09 0 2.9200e-09 0 2.9600e-09 {vdd} 3.5450e-09 {vdd} 3.5850e-09 0 4.1700e-09 0 4.2100e-09 {vdd} 4.7950e-09 {vdd} 4.8350e-09 0 5.4200e-09 0 5.4600e-09 {vdd} 6.0450e-09 {vdd} 6.0850e-09 0 6.6700e-09 0 6.7100e-09 {vdd} 7.2950e-09 {vdd} 7.3350e-09 0 7.9200e-09 0 7.9600e-09 {vdd} 8.5450e-09 {vdd} 8.5850e-09 0 9.1700e-09 0 9.2100e-09 {vdd} 9.7950e-09 {vdd} 9.8350e-09 0 1.0420e-08 0 1.0460e-08 {vdd} 1.1045e-08 {vdd} 1.1085e-08 0)
vsrc_na srcna 0 pwl(0 {vdd} 1.6700e-09 {vdd} 1.7100e-09 0 2.2950e-09 0 2.3350e-09 {vdd} 2.9200e-09 {vdd} 2.9600e-09 0 3.5450e-09 0 3.5850e-09 {vdd} 4.1700e-09 {vdd} 4.2100e-09 0 4.7950e-09 0 4.8350e-09 {vdd} 5.4200e-09 {vdd} 5.4600e-09 0 6.0450e-09 0 6.0850e-09 {vdd} 6.6700e-09 {vdd} 6.7100e-09 0 7.2950e-09 0 7.3350e-09 {vdd} 7.9200e-09 {vdd} 7.9600e-09 0 8.5450e-09 0 8.5850e-09 {vdd} 9.1700e-09 {vdd} 9.2100e-09 0 9.7950e-09 0 9.8350e-09 {vdd} 1.0420e-08 {vdd} 1.0460e-08 0 1.1045e-08 0 1.1085e-08 {vdd})
vsrc_pb srcpb 0 pwl(0 0 1.6700e-09 0 1.7100e-09 {vdd} 3.5450e-09 {vdd} 3.5850e-09 0 4.1700e-09 0 4.2100e-09 {vdd} 4.7950e-09 {vdd} 4.8350e-09 0 5.4200e-09 0 5.4600e-09 {vdd} 6.0450e-09 {vdd} 6.0850e-09 0 6.6700e-09 0 6.7100e-09 {vdd} 7.2950e-09 {vdd} 7.3350e-09 0 7.9200e-09 0 7.9600e-09 {vdd} 8.5450e-09 {vdd} 8.5850e-09 0 9.1700e-09 0 9.2100e-09 {vdd} 9.7950e-09 {vdd} 9.8350e-09 0 1.0420e-08 0 1.0460e-08 {vdd} 1.1045e-08 {vdd} 1.1085e-08 0)
vsrc_nb srcnb 0 pwl(0 {vdd} 1.6700e-09 {vdd} 1.7100e-09 0 3.5450e-09 0 3.5850e-09 {vdd} 4.1700e-09 {vdd} 4.2100e-09 0 4.7950e-09 0 4.8350e-09 {vdd} 5.4200e-09 {vdd} 5.4600e-09 0 6.0450e-09 0 6.0850e-09 {vdd} 6.6700e-09 {vdd} 6.7100e-09 0 7.2950e-09 0 7.3350e-09 {vdd} 7.9200e-09 {vdd} 7.9600e-09 0 8.5450e-09 0 8.5850e-09 {vdd} 9.1700e-09 {vdd} 9.2100e-09 0 9.7950e-09 0 9.8350e-09 {vdd} 1.0420e-08 {vdd} 1.0460e-08 0 1.1045e-08 0 1.1085e-08 {vdd})

* POLE CODE 0
xrdrv_pa0 srcpa inpa0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa0 inpa0 midpa0 vdd vss bench_inv
xib_pa0 midpa0 dpa0 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa0 dpa0 vss 20f ; wire, est.
xrdrv_na0 srcna inna0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na0 inna0 midna0 vdd vss bench_inv
xib_na0 midna0 dna0 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna0 dna0 vss 20f ; wire, est.
xrampa0 amp_src ampa0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa0 vdd vss vss ib_prea0 ib_daca0 ib_polea0 ib_strobe bias
xsuma0 vrefatt vrefatt opa0 ona0 dpa0 dna0 vdd vss vss ampa0 ampa0 ampa0 ampa0 ampa0 ampa0 vss vss vss vss ib_prea0 ib_daca0 ib_polea0 sumnode
cw_opa0 opa0 vss 75f ; wire, est. with five slicer inputs
cw_ona0 ona0 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb0 srcpb inpb0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb0 inpb0 midpb0 vdd vss bench_inv
xib_pb0 midpb0 dpb0 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb0 dpb0 vss 20f ; wire, est.
xrdrv_nb0 srcnb innb0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb0 innb0 midnb0 vdd vss bench_inv
xib_nb0 midnb0 dnb0 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb0 dnb0 vss 20f ; wire, est.
xrampb0 amp_src ampb0 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb0 vdd vss vss ib_preb0 ib_dacb0 ib_poleb0 ib_strobe bias
xsumb0 vrefatt vrefatt opb0 onb0 dpb0 dnb0 vdd vss vss ampb0 ampb0 ampb0 ampb0 ampb0 ampb0 vss vss vss vss ib_preb0 ib_dacb0 ib_poleb0 sumnode
cw_opb0 opb0 vss 75f ; wire, est. with five slicer inputs
cw_onb0 onb0 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 1
xrdrv_pa1 srcpa inpa1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa1 inpa1 midpa1 vdd vss bench_inv
xib_pa1 midpa1 dpa1 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa1 dpa1 vss 20f ; wire, est.
xrdrv_na1 srcna inna1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na1 inna1 midna1 vdd vss bench_inv
xib_na1 midna1 dna1 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna1 dna1 vss 20f ; wire, est.
xrampa1 amp_src ampa1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa1 vdd vss vss ib_prea1 ib_daca1 ib_polea1 ib_strobe bias
xsuma1 vrefatt vrefatt opa1 ona1 dpa1 dna1 vdd vss vss ampa1 ampa1 ampa1 ampa1 ampa1 ampa1 hi vss vss vss ib_prea1 ib_daca1 ib_polea1 sumnode
cw_opa1 opa1 vss 75f ; wire, est. with five slicer inputs
cw_ona1 ona1 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb1 srcpb inpb1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb1 inpb1 midpb1 vdd vss bench_inv
xib_pb1 midpb1 dpb1 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb1 dpb1 vss 20f ; wire, est.
xrdrv_nb1 srcnb innb1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb1 innb1 midnb1 vdd vss bench_inv
xib_nb1 midnb1 dnb1 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb1 dnb1 vss 20f ; wire, est.
xrampb1 amp_src ampb1 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb1 vdd vss vss ib_preb1 ib_dacb1 ib_poleb1 ib_strobe bias
xsumb1 vrefatt vrefatt opb1 onb1 dpb1 dnb1 vdd vss vss ampb1 ampb1 ampb1 ampb1 ampb1 ampb1 hi vss vss vss ib_preb1 ib_dacb1 ib_poleb1 sumnode
cw_opb1 opb1 vss 75f ; wire, est. with five slicer inputs
cw_onb1 onb1 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 2
xrdrv_pa2 srcpa inpa2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa2 inpa2 midpa2 vdd vss bench_inv
xib_pa2 midpa2 dpa2 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa2 dpa2 vss 20f ; wire, est.
xrdrv_na2 srcna inna2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na2 inna2 midna2 vdd vss bench_inv
xib_na2 midna2 dna2 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna2 dna2 vss 20f ; wire, est.
xrampa2 amp_src ampa2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa2 vdd vss vss ib_prea2 ib_daca2 ib_polea2 ib_strobe bias
xsuma2 vrefatt vrefatt opa2 ona2 dpa2 dna2 vdd vss vss ampa2 ampa2 ampa2 ampa2 ampa2 ampa2 vss hi vss vss ib_prea2 ib_daca2 ib_polea2 sumnode
cw_opa2 opa2 vss 75f ; wire, est. with five slicer inputs
cw_ona2 ona2 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb2 srcpb inpb2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb2 inpb2 midpb2 vdd vss bench_inv
xib_pb2 midpb2 dpb2 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb2 dpb2 vss 20f ; wire, est.
xrdrv_nb2 srcnb innb2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb2 innb2 midnb2 vdd vss bench_inv
xib_nb2 midnb2 dnb2 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb2 dnb2 vss 20f ; wire, est.
xrampb2 amp_src ampb2 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb2 vdd vss vss ib_preb2 ib_dacb2 ib_poleb2 ib_strobe bias
xsumb2 vrefatt vrefatt opb2 onb2 dpb2 dnb2 vdd vss vss ampb2 ampb2 ampb2 ampb2 ampb2 ampb2 vss hi vss vss ib_preb2 ib_dacb2 ib_poleb2 sumnode
cw_opb2 opb2 vss 75f ; wire, est. with five slicer inputs
cw_onb2 onb2 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 3
xrdrv_pa3 srcpa inpa3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa3 inpa3 midpa3 vdd vss bench_inv
xib_pa3 midpa3 dpa3 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa3 dpa3 vss 20f ; wire, est.
xrdrv_na3 srcna inna3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na3 inna3 midna3 vdd vss bench_inv
xib_na3 midna3 dna3 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna3 dna3 vss 20f ; wire, est.
xrampa3 amp_src ampa3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa3 vdd vss vss ib_prea3 ib_daca3 ib_polea3 ib_strobe bias
xsuma3 vrefatt vrefatt opa3 ona3 dpa3 dna3 vdd vss vss ampa3 ampa3 ampa3 ampa3 ampa3 ampa3 hi hi vss vss ib_prea3 ib_daca3 ib_polea3 sumnode
cw_opa3 opa3 vss 75f ; wire, est. with five slicer inputs
cw_ona3 ona3 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb3 srcpb inpb3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb3 inpb3 midpb3 vdd vss bench_inv
xib_pb3 midpb3 dpb3 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb3 dpb3 vss 20f ; wire, est.
xrdrv_nb3 srcnb innb3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb3 innb3 midnb3 vdd vss bench_inv
xib_nb3 midnb3 dnb3 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb3 dnb3 vss 20f ; wire, est.
xrampb3 amp_src ampb3 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb3 vdd vss vss ib_preb3 ib_dacb3 ib_poleb3 ib_strobe bias
xsumb3 vrefatt vrefatt opb3 onb3 dpb3 dnb3 vdd vss vss ampb3 ampb3 ampb3 ampb3 ampb3 ampb3 hi hi vss vss ib_preb3 ib_dacb3 ib_poleb3 sumnode
cw_opb3 opb3 vss 75f ; wire, est. with five slicer inputs
cw_onb3 onb3 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 4
xrdrv_pa4 srcpa inpa4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa4 inpa4 midpa4 vdd vss bench_inv
xib_pa4 midpa4 dpa4 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa4 dpa4 vss 20f ; wire, est.
xrdrv_na4 srcna inna4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na4 inna4 midna4 vdd vss bench_inv
xib_na4 midna4 dna4 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna4 dna4 vss 20f ; wire, est.
xrampa4 amp_src ampa4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa4 vdd vss vss ib_prea4 ib_daca4 ib_polea4 ib_strobe bias
xsuma4 vrefatt vrefatt opa4 ona4 dpa4 dna4 vdd vss vss ampa4 ampa4 ampa4 ampa4 ampa4 ampa4 vss vss hi vss ib_prea4 ib_daca4 ib_polea4 sumnode
cw_opa4 opa4 vss 75f ; wire, est. with five slicer inputs
cw_ona4 ona4 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb4 srcpb inpb4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb4 inpb4 midpb4 vdd vss bench_inv
xib_pb4 midpb4 dpb4 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb4 dpb4 vss 20f ; wire, est.
xrdrv_nb4 srcnb innb4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb4 innb4 midnb4 vdd vss bench_inv
xib_nb4 midnb4 dnb4 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb4 dnb4 vss 20f ; wire, est.
xrampb4 amp_src ampb4 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb4 vdd vss vss ib_preb4 ib_dacb4 ib_poleb4 ib_strobe bias
xsumb4 vrefatt vrefatt opb4 onb4 dpb4 dnb4 vdd vss vss ampb4 ampb4 ampb4 ampb4 ampb4 ampb4 vss vss hi vss ib_preb4 ib_dacb4 ib_poleb4 sumnode
cw_opb4 opb4 vss 75f ; wire, est. with five slicer inputs
cw_onb4 onb4 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 5
xrdrv_pa5 srcpa inpa5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa5 inpa5 midpa5 vdd vss bench_inv
xib_pa5 midpa5 dpa5 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa5 dpa5 vss 20f ; wire, est.
xrdrv_na5 srcna inna5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na5 inna5 midna5 vdd vss bench_inv
xib_na5 midna5 dna5 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna5 dna5 vss 20f ; wire, est.
xrampa5 amp_src ampa5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa5 vdd vss vss ib_prea5 ib_daca5 ib_polea5 ib_strobe bias
xsuma5 vrefatt vrefatt opa5 ona5 dpa5 dna5 vdd vss vss ampa5 ampa5 ampa5 ampa5 ampa5 ampa5 hi vss hi vss ib_prea5 ib_daca5 ib_polea5 sumnode
cw_opa5 opa5 vss 75f ; wire, est. with five slicer inputs
cw_ona5 ona5 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb5 srcpb inpb5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb5 inpb5 midpb5 vdd vss bench_inv
xib_pb5 midpb5 dpb5 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb5 dpb5 vss 20f ; wire, est.
xrdrv_nb5 srcnb innb5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb5 innb5 midnb5 vdd vss bench_inv
xib_nb5 midnb5 dnb5 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb5 dnb5 vss 20f ; wire, est.
xrampb5 amp_src ampb5 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb5 vdd vss vss ib_preb5 ib_dacb5 ib_poleb5 ib_strobe bias
xsumb5 vrefatt vrefatt opb5 onb5 dpb5 dnb5 vdd vss vss ampb5 ampb5 ampb5 ampb5 ampb5 ampb5 hi vss hi vss ib_preb5 ib_dacb5 ib_poleb5 sumnode
cw_opb5 opb5 vss 75f ; wire, est. with five slicer inputs
cw_onb5 onb5 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 6
xrdrv_pa6 srcpa inpa6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa6 inpa6 midpa6 vdd vss bench_inv
xib_pa6 midpa6 dpa6 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa6 dpa6 vss 20f ; wire, est.
xrdrv_na6 srcna inna6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na6 inna6 midna6 vdd vss bench_inv
xib_na6 midna6 dna6 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna6 dna6 vss 20f ; wire, est.
xrampa6 amp_src ampa6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa6 vdd vss vss ib_prea6 ib_daca6 ib_polea6 ib_strobe bias
xsuma6 vrefatt vrefatt opa6 ona6 dpa6 dna6 vdd vss vss ampa6 ampa6 ampa6 ampa6 ampa6 ampa6 vss hi hi vss ib_prea6 ib_daca6 ib_polea6 sumnode
cw_opa6 opa6 vss 75f ; wire, est. with five slicer inputs
cw_ona6 ona6 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb6 srcpb inpb6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb6 inpb6 midpb6 vdd vss bench_inv
xib_pb6 midpb6 dpb6 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb6 dpb6 vss 20f ; wire, est.
xrdrv_nb6 srcnb innb6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb6 innb6 midnb6 vdd vss bench_inv
xib_nb6 midnb6 dnb6 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb6 dnb6 vss 20f ; wire, est.
xrampb6 amp_src ampb6 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb6 vdd vss vss ib_preb6 ib_dacb6 ib_poleb6 ib_strobe bias
xsumb6 vrefatt vrefatt opb6 onb6 dpb6 dnb6 vdd vss vss ampb6 ampb6 ampb6 ampb6 ampb6 ampb6 vss hi hi vss ib_preb6 ib_dacb6 ib_poleb6 sumnode
cw_opb6 opb6 vss 75f ; wire, est. with five slicer inputs
cw_onb6 onb6 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 7
xrdrv_pa7 srcpa inpa7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa7 inpa7 midpa7 vdd vss bench_inv
xib_pa7 midpa7 dpa7 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa7 dpa7 vss 20f ; wire, est.
xrdrv_na7 srcna inna7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na7 inna7 midna7 vdd vss bench_inv
xib_na7 midna7 dna7 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna7 dna7 vss 20f ; wire, est.
xrampa7 amp_src ampa7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa7 vdd vss vss ib_prea7 ib_daca7 ib_polea7 ib_strobe bias
xsuma7 vrefatt vrefatt opa7 ona7 dpa7 dna7 vdd vss vss ampa7 ampa7 ampa7 ampa7 ampa7 ampa7 hi hi hi vss ib_prea7 ib_daca7 ib_polea7 sumnode
cw_opa7 opa7 vss 75f ; wire, est. with five slicer inputs
cw_ona7 ona7 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb7 srcpb inpb7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb7 inpb7 midpb7 vdd vss bench_inv
xib_pb7 midpb7 dpb7 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb7 dpb7 vss 20f ; wire, est.
xrdrv_nb7 srcnb innb7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb7 innb7 midnb7 vdd vss bench_inv
xib_nb7 midnb7 dnb7 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb7 dnb7 vss 20f ; wire, est.
xrampb7 amp_src ampb7 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb7 vdd vss vss ib_preb7 ib_dacb7 ib_poleb7 ib_strobe bias
xsumb7 vrefatt vrefatt opb7 onb7 dpb7 dnb7 vdd vss vss ampb7 ampb7 ampb7 ampb7 ampb7 ampb7 hi hi hi vss ib_preb7 ib_dacb7 ib_poleb7 sumnode
cw_opb7 opb7 vss 75f ; wire, est. with five slicer inputs
cw_onb7 onb7 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 8
xrdrv_pa8 srcpa inpa8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa8 inpa8 midpa8 vdd vss bench_inv
xib_pa8 midpa8 dpa8 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa8 dpa8 vss 20f ; wire, est.
xrdrv_na8 srcna inna8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na8 inna8 midna8 vdd vss bench_inv
xib_na8 midna8 dna8 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna8 dna8 vss 20f ; wire, est.
xrampa8 amp_src ampa8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa8 vdd vss vss ib_prea8 ib_daca8 ib_polea8 ib_strobe bias
xsuma8 vrefatt vrefatt opa8 ona8 dpa8 dna8 vdd vss vss ampa8 ampa8 ampa8 ampa8 ampa8 ampa8 vss vss vss hi ib_prea8 ib_daca8 ib_polea8 sumnode
cw_opa8 opa8 vss 75f ; wire, est. with five slicer inputs
cw_ona8 ona8 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb8 srcpb inpb8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb8 inpb8 midpb8 vdd vss bench_inv
xib_pb8 midpb8 dpb8 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb8 dpb8 vss 20f ; wire, est.
xrdrv_nb8 srcnb innb8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb8 innb8 midnb8 vdd vss bench_inv
xib_nb8 midnb8 dnb8 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb8 dnb8 vss 20f ; wire, est.
xrampb8 amp_src ampb8 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb8 vdd vss vss ib_preb8 ib_dacb8 ib_poleb8 ib_strobe bias
xsumb8 vrefatt vrefatt opb8 onb8 dpb8 dnb8 vdd vss vss ampb8 ampb8 ampb8 ampb8 ampb8 ampb8 vss vss vss hi ib_preb8 ib_dacb8 ib_poleb8 sumnode
cw_opb8 opb8 vss 75f ; wire, est. with five slicer inputs
cw_onb8 onb8 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 9
xrdrv_pa9 srcpa inpa9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa9 inpa9 midpa9 vdd vss bench_inv
xib_pa9 midpa9 dpa9 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa9 dpa9 vss 20f ; wire, est.
xrdrv_na9 srcna inna9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na9 inna9 midna9 vdd vss bench_inv
xib_na9 midna9 dna9 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna9 dna9 vss 20f ; wire, est.
xrampa9 amp_src ampa9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa9 vdd vss vss ib_prea9 ib_daca9 ib_polea9 ib_strobe bias
xsuma9 vrefatt vrefatt opa9 ona9 dpa9 dna9 vdd vss vss ampa9 ampa9 ampa9 ampa9 ampa9 ampa9 hi vss vss hi ib_prea9 ib_daca9 ib_polea9 sumnode
cw_opa9 opa9 vss 75f ; wire, est. with five slicer inputs
cw_ona9 ona9 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb9 srcpb inpb9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb9 inpb9 midpb9 vdd vss bench_inv
xib_pb9 midpb9 dpb9 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb9 dpb9 vss 20f ; wire, est.
xrdrv_nb9 srcnb innb9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb9 innb9 midnb9 vdd vss bench_inv
xib_nb9 midnb9 dnb9 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb9 dnb9 vss 20f ; wire, est.
xrampb9 amp_src ampb9 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb9 vdd vss vss ib_preb9 ib_dacb9 ib_poleb9 ib_strobe bias
xsumb9 vrefatt vrefatt opb9 onb9 dpb9 dnb9 vdd vss vss ampb9 ampb9 ampb9 ampb9 ampb9 ampb9 hi vss vss hi ib_preb9 ib_dacb9 ib_poleb9 sumnode
cw_opb9 opb9 vss 75f ; wire, est. with five slicer inputs
cw_onb9 onb9 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 10
xrdrv_pa10 srcpa inpa10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa10 inpa10 midpa10 vdd vss bench_inv
xib_pa10 midpa10 dpa10 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa10 dpa10 vss 20f ; wire, est.
xrdrv_na10 srcna inna10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na10 inna10 midna10 vdd vss bench_inv
xib_na10 midna10 dna10 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna10 dna10 vss 20f ; wire, est.
xrampa10 amp_src ampa10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa10 vdd vss vss ib_prea10 ib_daca10 ib_polea10 ib_strobe bias
xsuma10 vrefatt vrefatt opa10 ona10 dpa10 dna10 vdd vss vss ampa10 ampa10 ampa10 ampa10 ampa10 ampa10 vss hi vss hi ib_prea10 ib_daca10 ib_polea10 sumnode
cw_opa10 opa10 vss 75f ; wire, est. with five slicer inputs
cw_ona10 ona10 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb10 srcpb inpb10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb10 inpb10 midpb10 vdd vss bench_inv
xib_pb10 midpb10 dpb10 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb10 dpb10 vss 20f ; wire, est.
xrdrv_nb10 srcnb innb10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb10 innb10 midnb10 vdd vss bench_inv
xib_nb10 midnb10 dnb10 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb10 dnb10 vss 20f ; wire, est.
xrampb10 amp_src ampb10 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb10 vdd vss vss ib_preb10 ib_dacb10 ib_poleb10 ib_strobe bias
xsumb10 vrefatt vrefatt opb10 onb10 dpb10 dnb10 vdd vss vss ampb10 ampb10 ampb10 ampb10 ampb10 ampb10 vss hi vss hi ib_preb10 ib_dacb10 ib_poleb10 sumnode
cw_opb10 opb10 vss 75f ; wire, est. with five slicer inputs
cw_onb10 onb10 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 11
xrdrv_pa11 srcpa inpa11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa11 inpa11 midpa11 vdd vss bench_inv
xib_pa11 midpa11 dpa11 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa11 dpa11 vss 20f ; wire, est.
xrdrv_na11 srcna inna11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na11 inna11 midna11 vdd vss bench_inv
xib_na11 midna11 dna11 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna11 dna11 vss 20f ; wire, est.
xrampa11 amp_src ampa11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa11 vdd vss vss ib_prea11 ib_daca11 ib_polea11 ib_strobe bias
xsuma11 vrefatt vrefatt opa11 ona11 dpa11 dna11 vdd vss vss ampa11 ampa11 ampa11 ampa11 ampa11 ampa11 hi hi vss hi ib_prea11 ib_daca11 ib_polea11 sumnode
cw_opa11 opa11 vss 75f ; wire, est. with five slicer inputs
cw_ona11 ona11 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb11 srcpb inpb11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb11 inpb11 midpb11 vdd vss bench_inv
xib_pb11 midpb11 dpb11 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb11 dpb11 vss 20f ; wire, est.
xrdrv_nb11 srcnb innb11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb11 innb11 midnb11 vdd vss bench_inv
xib_nb11 midnb11 dnb11 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb11 dnb11 vss 20f ; wire, est.
xrampb11 amp_src ampb11 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb11 vdd vss vss ib_preb11 ib_dacb11 ib_poleb11 ib_strobe bias
xsumb11 vrefatt vrefatt opb11 onb11 dpb11 dnb11 vdd vss vss ampb11 ampb11 ampb11 ampb11 ampb11 ampb11 hi hi vss hi ib_preb11 ib_dacb11 ib_poleb11 sumnode
cw_opb11 opb11 vss 75f ; wire, est. with five slicer inputs
cw_onb11 onb11 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 12
xrdrv_pa12 srcpa inpa12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa12 inpa12 midpa12 vdd vss bench_inv
xib_pa12 midpa12 dpa12 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa12 dpa12 vss 20f ; wire, est.
xrdrv_na12 srcna inna12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na12 inna12 midna12 vdd vss bench_inv
xib_na12 midna12 dna12 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna12 dna12 vss 20f ; wire, est.
xrampa12 amp_src ampa12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa12 vdd vss vss ib_prea12 ib_daca12 ib_polea12 ib_strobe bias
xsuma12 vrefatt vrefatt opa12 ona12 dpa12 dna12 vdd vss vss ampa12 ampa12 ampa12 ampa12 ampa12 ampa12 vss vss hi hi ib_prea12 ib_daca12 ib_polea12 sumnode
cw_opa12 opa12 vss 75f ; wire, est. with five slicer inputs
cw_ona12 ona12 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb12 srcpb inpb12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb12 inpb12 midpb12 vdd vss bench_inv
xib_pb12 midpb12 dpb12 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb12 dpb12 vss 20f ; wire, est.
xrdrv_nb12 srcnb innb12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb12 innb12 midnb12 vdd vss bench_inv
xib_nb12 midnb12 dnb12 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb12 dnb12 vss 20f ; wire, est.
xrampb12 amp_src ampb12 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb12 vdd vss vss ib_preb12 ib_dacb12 ib_poleb12 ib_strobe bias
xsumb12 vrefatt vrefatt opb12 onb12 dpb12 dnb12 vdd vss vss ampb12 ampb12 ampb12 ampb12 ampb12 ampb12 vss vss hi hi ib_preb12 ib_dacb12 ib_poleb12 sumnode
cw_opb12 opb12 vss 75f ; wire, est. with five slicer inputs
cw_onb12 onb12 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 13
xrdrv_pa13 srcpa inpa13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa13 inpa13 midpa13 vdd vss bench_inv
xib_pa13 midpa13 dpa13 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa13 dpa13 vss 20f ; wire, est.
xrdrv_na13 srcna inna13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na13 inna13 midna13 vdd vss bench_inv
xib_na13 midna13 dna13 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna13 dna13 vss 20f ; wire, est.
xrampa13 amp_src ampa13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa13 vdd vss vss ib_prea13 ib_daca13 ib_polea13 ib_strobe bias
xsuma13 vrefatt vrefatt opa13 ona13 dpa13 dna13 vdd vss vss ampa13 ampa13 ampa13 ampa13 ampa13 ampa13 hi vss hi hi ib_prea13 ib_daca13 ib_polea13 sumnode
cw_opa13 opa13 vss 75f ; wire, est. with five slicer inputs
cw_ona13 ona13 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb13 srcpb inpb13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb13 inpb13 midpb13 vdd vss bench_inv
xib_pb13 midpb13 dpb13 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb13 dpb13 vss 20f ; wire, est.
xrdrv_nb13 srcnb innb13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb13 innb13 midnb13 vdd vss bench_inv
xib_nb13 midnb13 dnb13 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb13 dnb13 vss 20f ; wire, est.
xrampb13 amp_src ampb13 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb13 vdd vss vss ib_preb13 ib_dacb13 ib_poleb13 ib_strobe bias
xsumb13 vrefatt vrefatt opb13 onb13 dpb13 dnb13 vdd vss vss ampb13 ampb13 ampb13 ampb13 ampb13 ampb13 hi vss hi hi ib_preb13 ib_dacb13 ib_poleb13 sumnode
cw_opb13 opb13 vss 75f ; wire, est. with five slicer inputs
cw_onb13 onb13 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 14
xrdrv_pa14 srcpa inpa14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa14 inpa14 midpa14 vdd vss bench_inv
xib_pa14 midpa14 dpa14 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa14 dpa14 vss 20f ; wire, est.
xrdrv_na14 srcna inna14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na14 inna14 midna14 vdd vss bench_inv
xib_na14 midna14 dna14 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna14 dna14 vss 20f ; wire, est.
xrampa14 amp_src ampa14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa14 vdd vss vss ib_prea14 ib_daca14 ib_polea14 ib_strobe bias
xsuma14 vrefatt vrefatt opa14 ona14 dpa14 dna14 vdd vss vss ampa14 ampa14 ampa14 ampa14 ampa14 ampa14 vss hi hi hi ib_prea14 ib_daca14 ib_polea14 sumnode
cw_opa14 opa14 vss 75f ; wire, est. with five slicer inputs
cw_ona14 ona14 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb14 srcpb inpb14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb14 inpb14 midpb14 vdd vss bench_inv
xib_pb14 midpb14 dpb14 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb14 dpb14 vss 20f ; wire, est.
xrdrv_nb14 srcnb innb14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb14 innb14 midnb14 vdd vss bench_inv
xib_nb14 midnb14 dnb14 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb14 dnb14 vss 20f ; wire, est.
xrampb14 amp_src ampb14 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb14 vdd vss vss ib_preb14 ib_dacb14 ib_poleb14 ib_strobe bias
xsumb14 vrefatt vrefatt opb14 onb14 dpb14 dnb14 vdd vss vss ampb14 ampb14 ampb14 ampb14 ampb14 ampb14 vss hi hi hi ib_preb14 ib_dacb14 ib_poleb14 sumnode
cw_opb14 opb14 vss 75f ; wire, est. with five slicer inputs
cw_onb14 onb14 vss 75f ; wire, est. with five slicer inputs

* POLE CODE 15
xrdrv_pa15 srcpa inpa15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pa15 inpa15 midpa15 vdd vss bench_inv
xib_pa15 midpa15 dpa15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpa15 dpa15 vss 20f ; wire, est.
xrdrv_na15 srcna inna15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_na15 inna15 midna15 vdd vss bench_inv
xib_na15 midna15 dna15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dna15 dna15 vss 20f ; wire, est.
xrampa15 amp_src ampa15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasa15 vdd vss vss ib_prea15 ib_daca15 ib_polea15 ib_strobe bias
xsuma15 vrefatt vrefatt opa15 ona15 dpa15 dna15 vdd vss vss ampa15 ampa15 ampa15 ampa15 ampa15 ampa15 hi hi hi hi ib_prea15 ib_daca15 ib_polea15 sumnode
cw_opa15 opa15 vss 75f ; wire, est. with five slicer inputs
cw_ona15 ona15 vss 75f ; wire, est. with five slicer inputs
xrdrv_pb15 srcpb inpb15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pb15 inpb15 midpb15 vdd vss bench_inv
xib_pb15 midpb15 dpb15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpb15 dpb15 vss 20f ; wire, est.
xrdrv_nb15 srcnb innb15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nb15 innb15 midnb15 vdd vss bench_inv
xib_nb15 midnb15 dnb15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnb15 dnb15 vss 20f ; wire, est.
xrampb15 amp_src ampb15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasb15 vdd vss vss ib_preb15 ib_dacb15 ib_poleb15 ib_strobe bias
xsumb15 vrefatt vrefatt opb15 onb15 dpb15 dnb15 vdd vss vss ampb15 ampb15 ampb15 ampb15 ampb15 ampb15 hi hi hi hi ib_preb15 ib_dacb15 ib_poleb15 sumnode
cw_opb15 opb15 vss 75f ; wire, est. with five slicer inputs
cw_onb15 onb15 vss 75f ; wire, est. with five slicer inputs


* HEADROOM COPY
* Code 15, full amplitude, ones from bit 2 on: the pole and DAC nodes at their highest.
vsrc_pr srcpr 0 pwl(0 0 1.6700e-09 0 1.7100e-09 {vdd})
vsrc_nr srcnr 0 pwl(0 {vdd} 1.6700e-09 {vdd} 1.7100e-09 0)
xrdrv_pr15 srcpr inpr15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_pr15 inpr15 midpr15 vdd vss bench_inv
xib_pr15 midpr15 dpr15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dpr15 dpr15 vss 20f ; wire, est.
xrdrv_nr15 srcnr innr15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xia_nr15 innr15 midnr15 vdd vss bench_inv
xib_nr15 midnr15 dnr15 vdd vss bench_inv wp=3.36 wn=1.68
cw_dnr15 dnr15 vss 20f ; wire, est.
xrampr15 amp_src ampr15 vss sky130_fd_pr__res_high_po w=0.69 l=1.4
xbiasr15 vdd vss vss ib_prer15 ib_dacr15 ib_poler15 ib_strobe bias
xsumr15 vrefatt vrefatt opr15 onr15 dpr15 dnr15 vdd vss vss ampr15 ampr15 ampr15 ampr15 ampr15 ampr15 hi hi hi hi ib_prer15 ib_dacr15 ib_poler15 sumnode
cw_opr15 opr15 vss 75f ; wire, est. with five slicer inputs
cw_onr15 onr15 vss 75f ; wire, est. with five slicer inputs

.options klu
.tran 20p 1.1750e-08

.control
run

meas tran dp_cross when v(dpa15)=0.85 fall=1
let dp_delay_ps = (dp_cross - 1.7500e-09) * 1e12
echo "dp_delay_ps = $&dp_delay_ps"
let tail0 = ((v(opa0) - v(ona0)) - (v(opb0) - v(onb0))) / 2
meas tran h2_code0 find tail0 at=3.00000e-09
meas tran h3_code0 find tail0 at=3.62500e-09
meas tran h4_code0 find tail0 at=4.25000e-09
meas tran h5_code0 find tail0 at=4.87500e-09
meas tran h6_code0 find tail0 at=5.50000e-09
meas tran h7_code0 find tail0 at=6.12500e-09
meas tran h8_code0 find tail0 at=6.75000e-09
meas tran h9_code0 find tail0 at=7.37500e-09
meas tran h10_code0 find tail0 at=8.00000e-09
meas tran h11_code0 find tail0 at=8.62500e-09
meas tran h12_code0 find tail0 at=9.25000e-09
let tail1 = ((v(opa1) - v(ona1)) - (v(opb1) - v(onb1))) / 2
meas tran h2_code1 find tail1 at=3.00000e-09
meas tran h3_code1 find tail1 at=3.62500e-09
meas tran h4_code1 find tail1 at=4.25000e-09
meas tran h5_code1 find tail1 at=4.87500e-09
meas tran h6_code1 find tail1 at=5.50000e-09
meas tran h7_code1 find tail1 at=6.12500e-09
meas tran h8_code1 find tail1 at=6.75000e-09
meas tran h9_code1 find tail1 at=7.37500e-09
meas tran h10_code1 find tail1 at=8.00000e-09
meas tran h11_code1 find tail1 at=8.62500e-09
meas tran h12_code1 find tail1 at=9.25000e-09
let tail2 = ((v(opa2) - v(ona2)) - (v(opb2) - v(onb2))) / 2
meas tran h2_code2 find tail2 at=3.00000e-09
meas tran h3_code2 find tail2 at=3.62500e-09
meas tran h4_code2 find tail2 at=4.25000e-09
meas tran h5_code2 find tail2 at=4.87500e-09
meas tran h6_code2 find tail2 at=5.50000e-09
meas tran h7_code2 find tail2 at=6.12500e-09
meas tran h8_code2 find tail2 at=6.75000e-09
meas tran h9_code2 find tail2 at=7.37500e-09
meas tran h10_code2 find tail2 at=8.00000e-09
meas tran h11_code2 find tail2 at=8.62500e-09
meas tran h12_code2 find tail2 at=9.25000e-09
let tail3 = ((v(opa3) - v(ona3)) - (v(opb3) - v(onb3))) / 2
meas tran h2_code3 find tail3 at=3.00000e-09
meas tran h3_code3 find tail3 at=3.62500e-09
meas tran h4_code3 find tail3 at=4.25000e-09
meas tran h5_code3 find tail3 at=4.87500e-09
meas tran h6_code3 find tail3 at=5.50000e-09
meas tran h7_code3 find tail3 at=6.12500e-09
meas tran h8_code3 find tail3 at=6.75000e-09
meas tran h9_code3 find tail3 at=7.37500e-09
meas tran h10_code3 find tail3 at=8.00000e-09
meas tran h11_code3 find tail3 at=8.62500e-09
meas tran h12_code3 find tail3 at=9.25000e-09
let tail4 = ((v(opa4) - v(ona4)) - (v(opb4) - v(onb4))) / 2
meas tran h2_code4 find tail4 at=3.00000e-09
meas tran h3_code4 find tail4 at=3.62500e-09
meas tran h4_code4 find tail4 at=4.25000e-09
meas tran h5_code4 find tail4 at=4.87500e-09
meas tran h6_code4 find tail4 at=5.50000e-09
meas tran h7_code4 find tail4 at=6.12500e-09
meas tran h8_code4 find tail4 at=6.75000e-09
meas tran h9_code4 find tail4 at=7.37500e-09
meas tran h10_code4 find tail4 at=8.00000e-09
meas tran h11_code4 find tail4 at=8.62500e-09
meas tran h12_code4 find tail4 at=9.25000e-09
let tail5 = ((v(opa5) - v(ona5)) - (v(opb5) - v(onb5))) / 2
meas tran h2_code5 find tail5 at=3.00000e-09
meas tran h3_code5 find tail5 at=3.62500e-09
meas tran h4_code5 find tail5 at=4.25000e-09
meas tran h5_code5 find tail5 at=4.87500e-09
meas tran h6_code5 find tail5 at=5.50000e-09
meas tran h7_code5 find tail5 at=6.12500e-09
meas tran h8_code5 find tail5 at=6.75000e-09
meas tran h9_code5 find tail5 at=7.37500e-09
meas tran h10_code5 find tail5 at=8.00000e-09
meas tran h11_code5 find tail5 at=8.62500e-09
meas tran h12_code5 find tail5 at=9.25000e-09
let tail6 = ((v(opa6) - v(ona6)) - (v(opb6) - v(onb6))) / 2
meas tran h2_code6 find tail6 at=3.00000e-09
meas tran h3_code6 find tail6 at=3.62500e-09
meas tran h4_code6 find tail6 at=4.25000e-09
meas tran h5_code6 find tail6 at=4.87500e-09
meas tran h6_code6 find tail6 at=5.50000e-09
meas tran h7_code6 find tail6 at=6.12500e-09
meas tran h8_code6 find tail6 at=6.75000e-09
meas tran h9_code6 find tail6 at=7.37500e-09
meas tran h10_code6 find tail6 at=8.00000e-09
meas tran h11_code6 find tail6 at=8.62500e-09
meas tran h12_code6 find tail6 at=9.25000e-09
let tail7 = ((v(opa7) - v(ona7)) - (v(opb7) - v(onb7))) / 2
meas tran h2_code7 find tail7 at=3.00000e-09
meas tran h3_code7 find tail7 at=3.62500e-09
meas tran h4_code7 find tail7 at=4.25000e-09
meas tran h5_code7 find tail7 at=4.87500e-09
meas tran h6_code7 find tail7 at=5.50000e-09
meas tran h7_code7 find tail7 at=6.12500e-09
meas tran h8_code7 find tail7 at=6.75000e-09
meas tran h9_code7 find tail7 at=7.37500e-09
meas tran h10_code7 find tail7 at=8.00000e-09
meas tran h11_code7 find tail7 at=8.62500e-09
meas tran h12_code7 find tail7 at=9.25000e-09
let tail8 = ((v(opa8) - v(ona8)) - (v(opb8) - v(onb8))) / 2
meas tran h2_code8 find tail8 at=3.00000e-09
meas tran h3_code8 find tail8 at=3.62500e-09
meas tran h4_code8 find tail8 at=4.25000e-09
meas tran h5_code8 find tail8 at=4.87500e-09
meas tran h6_code8 find tail8 at=5.50000e-09
meas tran h7_code8 find tail8 at=6.12500e-09
meas tran h8_code8 find tail8 at=6.75000e-09
meas tran h9_code8 find tail8 at=7.37500e-09
meas tran h10_code8 find tail8 at=8.00000e-09
meas tran h11_code8 find tail8 at=8.62500e-09
meas tran h12_code8 find tail8 at=9.25000e-09
let tail9 = ((v(opa9) - v(ona9)) - (v(opb9) - v(onb9))) / 2
meas tran h2_code9 find tail9 at=3.00000e-09
meas tran h3_code9 find tail9 at=3.62500e-09
meas tran h4_code9 find tail9 at=4.25000e-09
meas tran h5_code9 find tail9 at=4.87500e-09
meas tran h6_code9 find tail9 at=5.50000e-09
meas tran h7_code9 find tail9 at=6.12500e-09
meas tran h8_code9 find tail9 at=6.75000e-09
meas tran h9_code9 find tail9 at=7.37500e-09
meas tran h10_code9 find tail9 at=8.00000e-09
meas tran h11_code9 find tail9 at=8.62500e-09
meas tran h12_code9 find tail9 at=9.25000e-09
let tail10 = ((v(opa10) - v(ona10)) - (v(opb10) - v(onb10))) / 2
meas tran h2_code10 find tail10 at=3.00000e-09
meas tran h3_code10 find tail10 at=3.62500e-09
meas tran h4_code10 find tail10 at=4.25000e-09
meas tran h5_code10 find tail10 at=4.87500e-09
meas tran h6_code10 find tail10 at=5.50000e-09
meas tran h7_code10 find tail10 at=6.12500e-09
meas tran h8_code10 find tail10 at=6.75000e-09
meas tran h9_code10 find tail10 at=7.37500e-09
meas tran h10_code10 find tail10 at=8.00000e-09
meas tran h11_code10 find tail10 at=8.62500e-09
meas tran h12_code10 find tail10 at=9.25000e-09
let tail11 = ((v(opa11) - v(ona11)) - (v(opb11) - v(onb11))) / 2
meas tran h2_code11 find tail11 at=3.00000e-09
meas tran h3_code11 find tail11 at=3.62500e-09
meas tran h4_code11 find tail11 at=4.25000e-09
meas tran h5_code11 find tail11 at=4.87500e-09
meas tran h6_code11 find tail11 at=5.50000e-09
meas tran h7_code11 find tail11 at=6.12500e-09
meas tran h8_code11 find tail11 at=6.75000e-09
meas tran h9_code11 find tail11 at=7.37500e-09
meas tran h10_code11 find tail11 at=8.00000e-09
meas tran h11_code11 find tail11 at=8.62500e-09
meas tran h12_code11 find tail11 at=9.25000e-09
let tail12 = ((v(opa12) - v(ona12)) - (v(opb12) - v(onb12))) / 2
meas tran h2_code12 find tail12 at=3.00000e-09
meas tran h3_code12 find tail12 at=3.62500e-09
meas tran h4_code12 find tail12 at=4.25000e-09
meas tran h5_code12 find tail12 at=4.87500e-09
meas tran h6_code12 find tail12 at=5.50000e-09
meas tran h7_code12 find tail12 at=6.12500e-09
meas tran h8_code12 find tail12 at=6.75000e-09
meas tran h9_code12 find tail12 at=7.37500e-09
meas tran h10_code12 find tail12 at=8.00000e-09
meas tran h11_code12 find tail12 at=8.62500e-09
meas tran h12_code12 find tail12 at=9.25000e-09
let tail13 = ((v(opa13) - v(ona13)) - (v(opb13) - v(onb13))) / 2
meas tran h2_code13 find tail13 at=3.00000e-09
meas tran h3_code13 find tail13 at=3.62500e-09
meas tran h4_code13 find tail13 at=4.25000e-09
meas tran h5_code13 find tail13 at=4.87500e-09
meas tran h6_code13 find tail13 at=5.50000e-09
meas tran h7_code13 find tail13 at=6.12500e-09
meas tran h8_code13 find tail13 at=6.75000e-09
meas tran h9_code13 find tail13 at=7.37500e-09
meas tran h10_code13 find tail13 at=8.00000e-09
meas tran h11_code13 find tail13 at=8.62500e-09
meas tran h12_code13 find tail13 at=9.25000e-09
let tail14 = ((v(opa14) - v(ona14)) - (v(opb14) - v(onb14))) / 2
meas tran h2_code14 find tail14 at=3.00000e-09
meas tran h3_code14 find tail14 at=3.62500e-09
meas tran h4_code14 find tail14 at=4.25000e-09
meas tran h5_code14 find tail14 at=4.87500e-09
meas tran h6_code14 find tail14 at=5.50000e-09
meas tran h7_code14 find tail14 at=6.12500e-09
meas tran h8_code14 find tail14 at=6.75000e-09
meas tran h9_code14 find tail14 at=7.37500e-09
meas tran h10_code14 find tail14 at=8.00000e-09
meas tran h11_code14 find tail14 at=8.62500e-09
meas tran h12_code14 find tail14 at=9.25000e-09
let tail15 = ((v(opa15) - v(ona15)) - (v(opb15) - v(onb15))) / 2
meas tran h2_code15 find tail15 at=3.00000e-09
meas tran h3_code15 find tail15 at=3.62500e-09
meas tran h4_code15 find tail15 at=4.25000e-09
meas tran h5_code15 find tail15 at=4.87500e-09
meas tran h6_code15 find tail15 at=5.50000e-09
meas tran h7_code15 find tail15 at=6.12500e-09
meas tran h8_code15 find tail15 at=6.75000e-09
meas tran h9_code15 find tail15 at=7.37500e-09
meas tran h10_code15 find tail15 at=8.00000e-09
meas tran h11_code15 find tail15 at=8.62500e-09
meas tran h12_code15 find tail15 at=9.25000e-09

* HEADROOM AT FULL CODE, LONGEST TAU
meas tran pole_max max v(xsumr15.polep)
meas tran dac_src_max max v(xsumr15.xtaildac.src5a)

let vdd_now = v(vdd)
meas tran vdd_level find vdd_now at=1e-9
let dac_source_vsd_min = vdd_level - dac_src_max
echo "dac_source_vsd_min = $&dac_source_vsd_min"
let h2_full = h2_code15
let h2_per_code = h2_code15 / 63
echo "h2_per_code_code15 = $&h2_per_code"
.endc
