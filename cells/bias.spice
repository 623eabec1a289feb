.subckt bias vdd vss pd ib_preamp ib_taildac ib_tailpole ib_strobe

* POWER DOWN
xmpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE VOLTAGE
* A quarter of vdd over a res_high_po sets the current, so every load resistor of the same kind
* drops a fixed fraction of vdd and the preamp output common mode holds across corners.
xmdivsw div_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the divider in power-down
xrdivtop div_top vref vss sky130_fd_pr__res_high_po w=0.69 l=158 ; 18 uA divider
xrdivbot vref vss vss sky130_fd_pr__res_high_po w=0.69 l=51.9
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; filters supply noise on vref

* AMPLIFIER BIAS
* The amplifier runs on a resistor-set current, which has no zero-current state, so the loop
* below needs no further start-up circuit.
xmotaref ota_bias ota_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 3 uA through rotabias
xrotabias ota_bias ota_sw vss sky130_fd_pr__res_high_po w=0.35 l=250
xmotasw ota_sw pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cuts the amplifier bias in power-down
xmpdbias ota_bias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; tail fully off in power-down
xmotatail ota_tail ota_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the reference

* AMPLIFIER
xmota_a ota_out vref ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for inputs at 0.45 V
xmota_b ota_mirror sense ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_a ota_out ota_mirror ota_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_b ota_mirror ota_mirror ota_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloadsw ota_foot pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the amplifier in power-down, where ota_out is pulled up
xccomp ota_out vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; dominant pole of the loop, about 1.5 pF
xmpdout ota_out pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds the pass device off in power-down

* REFERENCE CURRENT
xmpass sense ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.9 ; puts vref across rref
xrref sense vss vss sky130_fd_pr__res_high_po w=0.69 l=46.6 ; 20 uA at vdd = 1.8 V
xmcopyp nbias ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.9 ; copy of mpass into the NMOS diode
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xmpdn_bias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; outputs off in power-down

* OUTPUTS
* Long devices, because the outputs sit near 1 V while the diode sits at its own gate voltage.
xmib_preamp ib_preamp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 ; 20 uA sink
xmib_taildac ib_taildac nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xmib_tailpole ib_tailpole nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xmib_strobe ib_strobe nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

cw_nbias nbias vss 10f ; wire, est.
cw_ib_preamp ib_preamp vss 20f ; wire, est.
cw_ib_taildac ib_taildac vss 20f ; wire, est.
cw_ib_tailpole ib_tailpole vss 20f ; wire, est.
cw_ib_strobe ib_strobe vss 20f ; wire, est.
.ends bias
