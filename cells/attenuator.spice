.subckt attenuator in out vdd vss cal
cw_in in vss 8f ; wire, est.
cw_out out vss 10f ; wire, est. (route to the preamp gate)

* SERIES LEG
* 1 kohm units (w=0.69, l=1) in both legs, so heads and bodies keep the ratio over corners and temperature.
* Seven units against three give 0.303 from in, 0.300 from the pad with pad_esd's series resistor.
xrs1 in s1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrs7 s6 out vss sky130_fd_pr__res_high_po w=0.69 l=1
xcs in out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 ; Rs*Cs = Rp*(Cp + load), the load mostly the preamp gate

* SHUNT LEG
xrp1 out p1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrp3 p2 foot vss sky130_fd_pr__res_high_po w=0.69 l=1
xcp out vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 ; trims the compensation against the preamp's 0.25 to 0.3 pF
xmsw foot run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 50 ohm, 1.6 % of the shunt leg

* SHUNT GATE
* cal high turns the switch off, so the gate is inverted from vdd.
xmcal_p run cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcal_n run cal vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends attenuator
