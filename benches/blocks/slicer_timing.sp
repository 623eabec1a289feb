slicer_timing: clock to output at 5 mV and the sampling instant from a swept data step

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq_dut 0 {vdd}
vgnd vss 0 0
vcm cm 0 0.45
vt1 tlo 0 0
vt5 thi 0 {vdd}

* CLOCK SOURCE
* Edges at 0.2, 1.45 and 2.7 ns. Each slicer gets its own two-inverter driver.
vck ck0 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)

* CLOCK TO OUTPUT AT 5 MV
* The input flips sign in every low phase, so each edge makes the latch toggle.
vqd qd 0 pwl(0 0.445 1.1n 0.445 1.15n 0.455 2.35n 0.455 2.4n 0.445)
xqa1 qck_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xqa2 qck_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xqb1 qck qck_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xqb2 qck qck_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xqrp qd qinp vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrn cm qinn vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrrp cm qrefp vss sky130_fd_pr__res_high_po w=1.41 l=1
xqrrn cm qrefn vss sky130_fd_pr__res_high_po w=1.41 l=1
xq qinp qinn qrefp qrefn qck qoutp qoutn vddq_dut vss tlo tlo tlo tlo tlo thi slicer
cw_qp qoutp vss 5f ; dfe_select input
cw_qn qoutn vss 5f ; dfe_select input

* SAMPLING INSTANT
* Slicer k sees a -10 mV to +10 mV step at 1.49 ns + 20k ps, about 40 ps before its clock edge for k = 0.
vsd0 sd0 0 pwl(0 0.44 1.4900n 0.44 1.5000n 0.46)
xs0a1 sck0_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs0a2 sck0_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs0b1 sck0 sck0_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs0b2 sck0 sck0_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs0rp sd0 sinp0 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs0rn cm sinn0 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs0rrp cm srefp0 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs0rrn cm srefn0 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs0 sinp0 sinn0 srefp0 srefn0 sck0 soutp0 soutn0 vdd vss tlo tlo tlo tlo tlo thi slicer
cs0p soutp0 vss 5f
cs0n soutn0 vss 5f
vsd1 sd1 0 pwl(0 0.44 1.5100n 0.44 1.5200n 0.46)
xs1a1 sck1_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs1a2 sck1_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs1b1 sck1 sck1_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs1b2 sck1 sck1_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs1rp sd1 sinp1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs1rn cm sinn1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs1rrp cm srefp1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs1rrn cm srefn1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs1 sinp1 sinn1 srefp1 srefn1 sck1 soutp1 soutn1 vdd vss tlo tlo tlo tlo tlo thi slicer
cs1p soutp1 vss 5f
cs1n soutn1 vss 5f
vsd2 sd2 0 pwl(0 0.44 1.5300n 0.44 1.5400n 0.46)
xs2a1 sck2_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs2a2 sck2_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs2b1 sck2 sck2_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs2b2 sck2 sck2_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs2rp sd2 sinp2 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs2rn cm sinn2 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs2rrp cm srefp2 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs2rrn cm srefn2 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs2 sinp2 sinn2 srefp2 srefn2 sck2 soutp2 soutn2 vdd vss tlo tlo tlo tlo tlo thi slicer
cs2p soutp2 vss 5f
cs2n soutn2 vss 5f
vsd3 sd3 0 pwl(0 0.44 1.5500n 0.44 1.5600n 0.46)
xs3a1 sck3_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs3a2 sck3_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs3b1 sck3 sck3_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs3b2 sck3 sck3_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs3rp sd3 sinp3 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs3rn cm sinn3 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs3rrp cm srefp3 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs3rrn cm srefn3 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs3 sinp3 sinn3 srefp3 srefn3 sck3 soutp3 soutn3 vdd vss tlo tlo tlo tlo tlo thi slicer
cs3p soutp3 vss 5f
cs3n soutn3 vss 5f
vsd4 sd4 0 pwl(0 0.44 1.5700n 0.44 1.5800n 0.46)
xs4a1 sck4_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs4a2 sck4_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs4b1 sck4 sck4_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs4b2 sck4 sck4_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs4rp sd4 sinp4 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs4rn cm sinn4 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs4rrp cm srefp4 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs4rrn cm srefn4 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs4 sinp4 sinn4 srefp4 srefn4 sck4 soutp4 soutn4 vdd vss tlo tlo tlo tlo tlo thi slicer
cs4p soutp4 vss 5f
cs4n soutn4 vss 5f
vsd5 sd5 0 pwl(0 0.44 1.5900n 0.44 1.6000n 0.46)
xs5a1 sck5_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs5a2 sck5_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs5b1 sck5 sck5_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs5b2 sck5 sck5_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs5rp sd5 sinp5 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs5rn cm sinn5 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs5rrp cm srefp5 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs5rrn cm srefn5 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs5 sinp5 sinn5 srefp5 srefn5 sck5 soutp5 soutn5 vdd vss tlo tlo tlo tlo tlo thi slicer
cs5p soutp5 vss 5f
cs5n soutn5 vss 5f
vsd6 sd6 0 pwl(0 0.44 1.6100n 0.44 1.6200n 0.46)
xs6a1 sck6_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs6a2 sck6_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs6b1 sck6 sck6_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs6b2 sck6 sck6_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs6rp sd6 sinp6 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs6rn cm sinn6 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs6rrp cm srefp6 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs6rrn cm srefn6 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs6 sinp6 sinn6 srefp6 srefn6 sck6 soutp6 soutn6 vdd vss tlo tlo tlo tlo tlo thi slicer
cs6p soutp6 vss 5f
cs6n soutn6 vss 5f
vsd7 sd7 0 pwl(0 0.44 1.6300n 0.44 1.6400n 0.46)
xs7a1 sck7_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs7a2 sck7_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs7b1 sck7 sck7_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs7b2 sck7 sck7_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs7rp sd7 sinp7 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs7rn cm sinn7 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs7rrp cm srefp7 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs7rrn cm srefn7 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs7 sinp7 sinn7 srefp7 srefn7 sck7 soutp7 soutn7 vdd vss tlo tlo tlo tlo tlo thi slicer
cs7p soutp7 vss 5f
cs7n soutn7 vss 5f
vsd8 sd8 0 pwl(0 0.44 1.6500n 0.44 1.6600n 0.46)
xs8a1 sck8_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs8a2 sck8_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs8b1 sck8 sck8_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs8b2 sck8 sck8_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs8rp sd8 sinp8 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs8rn cm sinn8 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs8rrp cm srefp8 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs8rrn cm srefn8 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs8 sinp8 sinn8 srefp8 srefn8 sck8 soutp8 soutn8 vdd vss tlo tlo tlo tlo tlo thi slicer
cs8p soutp8 vss 5f
cs8n soutn8 vss 5f
vsd9 sd9 0 pwl(0 0.44 1.6700n 0.44 1.6800n 0.46)
xs9a1 sck9_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs9a2 sck9_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs9b1 sck9 sck9_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs9b2 sck9 sck9_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs9rp sd9 sinp9 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs9rn cm sinn9 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs9rrp cm srefp9 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs9rrn cm srefn9 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs9 sinp9 sinn9 srefp9 srefn9 sck9 soutp9 soutn9 vdd vss tlo tlo tlo tlo tlo thi slicer
cs9p soutp9 vss 5f
cs9n soutn9 vss 5f
vsd10 sd10 0 pwl(0 0.44 1.6900n 0.44 1.7000n 0.46)
xs10a1 sck10_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs10a2 sck10_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs10b1 sck10 sck10_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs10b2 sck10 sck10_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs10rp sd10 sinp10 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs10rn cm sinn10 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs10rrp cm srefp10 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs10rrn cm srefn10 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs10 sinp10 sinn10 srefp10 srefn10 sck10 soutp10 soutn10 vdd vss tlo tlo tlo tlo tlo thi slicer
cs10p soutp10 vss 5f
cs10n soutn10 vss 5f
vsd11 sd11 0 pwl(0 0.44 1.7100n 0.44 1.7200n 0.46)
xs11a1 sck11_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs11a2 sck11_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs11b1 sck11 sck11_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs11b2 sck11 sck11_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs11rp sd11 sinp11 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs11rn cm sinn11 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs11rrp cm srefp11 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs11rrn cm srefn11 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs11 sinp11 sinn11 srefp11 srefn11 sck11 soutp11 soutn11 vdd vss tlo tlo tlo tlo tlo thi slicer
cs11p soutp11 vss 5f
cs11n soutn11 vss 5f
vsd12 sd12 0 pwl(0 0.44 1.7300n 0.44 1.7400n 0.46)
xs12a1 sck12_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs12a2 sck12_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs12b1 sck12 sck12_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs12b2 sck12 sck12_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs12rp sd12 sinp12 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs12rn cm sinn12 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs12rrp cm srefp12 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs12rrn cm srefn12 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs12 sinp12 sinn12 srefp12 srefn12 sck12 soutp12 soutn12 vdd vss tlo tlo tlo tlo tlo thi slicer
cs12p soutp12 vss 5f
cs12n soutn12 vss 5f
vsd13 sd13 0 pwl(0 0.44 1.7500n 0.44 1.7600n 0.46)
xs13a1 sck13_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs13a2 sck13_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs13b1 sck13 sck13_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs13b2 sck13 sck13_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs13rp sd13 sinp13 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs13rn cm sinn13 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs13rrp cm srefp13 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs13rrn cm srefn13 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs13 sinp13 sinn13 srefp13 srefn13 sck13 soutp13 soutn13 vdd vss tlo tlo tlo tlo tlo thi slicer
cs13p soutp13 vss 5f
cs13n soutn13 vss 5f
vsd14 sd14 0 pwl(0 0.44 1.7700n 0.44 1.7800n 0.46)
xs14a1 sck14_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs14a2 sck14_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs14b1 sck14 sck14_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs14b2 sck14 sck14_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs14rp sd14 sinp14 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs14rn cm sinn14 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs14rrp cm srefp14 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs14rrn cm srefn14 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs14 sinp14 sinn14 srefp14 srefn14 sck14 soutp14 soutn14 vdd vss tlo tlo tlo tlo tlo thi slicer
cs14p soutp14 vss 5f
cs14n soutn14 vss 5f
vsd15 sd15 0 pwl(0 0.44 1.7900n 0.44 1.8000n 0.46)
xs15a1 sck15_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs15a2 sck15_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs15b1 sck15 sck15_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs15b2 sck15 sck15_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs15rp sd15 sinp15 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs15rn cm sinn15 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs15rrp cm srefp15 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs15rrn cm srefn15 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs15 sinp15 sinn15 srefp15 srefn15 sck15 soutp15 soutn15 vdd vss tlo tlo tlo tlo tlo thi slicer
cs15p soutp15 vss 5f
cs15n soutn15 vss 5f
vsd16 sd16 0 pwl(0 0.44 1.8100n 0.44 1.8200n 0.46)
xs16a1 sck16_a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs16a2 sck16_a ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs16b1 sck16 sck16_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs16b2 sck16 sck16_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xs16rp sd16 sinp16 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs16rn cm sinn16 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs16rrp cm srefp16 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs16rrn cm srefn16 vss sky130_fd_pr__res_high_po w=1.41 l=1
xs16 sinp16 sinn16 srefp16 srefn16 sck16 soutp16 soutn16 vdd vss tlo tlo tlo tlo tlo thi slicer
cs16p soutp16 vss 5f
cs16n soutn16 vss 5f

.tran 1p 3.4n

.control
run
let half = v(vdd)[0]/2
* clock to outp, both directions, and to outn rising
meas tran tclk2 when v(qck)=half rise=2
meas tran tclk3 when v(qck)=half rise=3
meas tran tup when v(qoutp)=half rise=1 from=1.4n
meas tran tdown when v(qoutp)=half fall=1 from=2.65n
meas tran tcomp when v(qoutn)=half rise=1 from=2.65n
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9
meas tran tedge_r trig v(qck) val=$&lo rise=2 targ v(qck) val=$&hi rise=2
let clk_to_q_rise_ps = (tup - tclk2)*1e12
let clk_to_q_fall_ps = (tdown - tclk3)*1e12
let clk_to_qn_rise_ps = (tcomp - tclk3)*1e12
let clk_to_q_ps = max(clk_to_q_rise_ps, clk_to_q_fall_ps)
let clk_edge_ps = tedge_r*1e12
meas tran iavg avg i(vsupq) from=1.4n to=2.65n
* sweep decisions
let found = 0
let sampling_delay_ps = -1
meas tran c0 when v(sck0)=half rise=2
meas tran d0 find v(soutp0) at=2.65n
let step0 = 1.49500e-09 - c0
meas tran c1 when v(sck1)=half rise=2
meas tran d1 find v(soutp1) at=2.65n
let step1 = 1.51500e-09 - c1
meas tran c2 when v(sck2)=half rise=2
meas tran d2 find v(soutp2) at=2.65n
let step2 = 1.53500e-09 - c2
meas tran c3 when v(sck3)=half rise=2
meas tran d3 find v(soutp3) at=2.65n
let step3 = 1.55500e-09 - c3
meas tran c4 when v(sck4)=half rise=2
meas tran d4 find v(soutp4) at=2.65n
let step4 = 1.57500e-09 - c4
meas tran c5 when v(sck5)=half rise=2
meas tran d5 find v(soutp5) at=2.65n
let step5 = 1.59500e-09 - c5
meas tran c6 when v(sck6)=half rise=2
meas tran d6 find v(soutp6) at=2.65n
let step6 = 1.61500e-09 - c6
meas tran c7 when v(sck7)=half rise=2
meas tran d7 find v(soutp7) at=2.65n
let step7 = 1.63500e-09 - c7
meas tran c8 when v(sck8)=half rise=2
meas tran d8 find v(soutp8) at=2.65n
let step8 = 1.65500e-09 - c8
meas tran c9 when v(sck9)=half rise=2
meas tran d9 find v(soutp9) at=2.65n
let step9 = 1.67500e-09 - c9
meas tran c10 when v(sck10)=half rise=2
meas tran d10 find v(soutp10) at=2.65n
let step10 = 1.69500e-09 - c10
meas tran c11 when v(sck11)=half rise=2
meas tran d11 find v(soutp11) at=2.65n
let step11 = 1.71500e-09 - c11
meas tran c12 when v(sck12)=half rise=2
meas tran d12 find v(soutp12) at=2.65n
let step12 = 1.73500e-09 - c12
meas tran c13 when v(sck13)=half rise=2
meas tran d13 find v(soutp13) at=2.65n
let step13 = 1.75500e-09 - c13
meas tran c14 when v(sck14)=half rise=2
meas tran d14 find v(soutp14) at=2.65n
let step14 = 1.77500e-09 - c14
meas tran c15 when v(sck15)=half rise=2
meas tran d15 find v(soutp15) at=2.65n
let step15 = 1.79500e-09 - c15
meas tran c16 when v(sck16)=half rise=2
meas tran d16 find v(soutp16) at=2.65n
let step16 = 1.81500e-09 - c16
if found = 0 & d0 > half & d1 < half
  let sampling_delay_ps = (step0 + step1)/2*1e12
  let found = 1
end
if found = 0 & d1 > half & d2 < half
  let sampling_delay_ps = (step1 + step2)/2*1e12
  let found = 1
end
if found = 0 & d2 > half & d3 < half
  let sampling_delay_ps = (step2 + step3)/2*1e12
  let found = 1
end
if found = 0 & d3 > half & d4 < half
  let sampling_delay_ps = (step3 + step4)/2*1e12
  let found = 1
end
if found = 0 & d4 > half & d5 < half
  let sampling_delay_ps = (step4 + step5)/2*1e12
  let found = 1
end
if found = 0 & d5 > half & d6 < half
  let sampling_delay_ps = (step5 + step6)/2*1e12
  let found = 1
end
if found = 0 & d6 > half & d7 < half
  let sampling_delay_ps = (step6 + step7)/2*1e12
  let found = 1
end
if found = 0 & d7 > half & d8 < half
  let sampling_delay_ps = (step7 + step8)/2*1e12
  let found = 1
end
if found = 0 & d8 > half & d9 < half
  let sampling_delay_ps = (step8 + step9)/2*1e12
  let found = 1
end
if found = 0 & d9 > half & d10 < half
  let sampling_delay_ps = (step9 + step10)/2*1e12
  let found = 1
end
if found = 0 & d10 > half & d11 < half
  let sampling_delay_ps = (step10 + step11)/2*1e12
  let found = 1
end
if found = 0 & d11 > half & d12 < half
  let sampling_delay_ps = (step11 + step12)/2*1e12
  let found = 1
end
if found = 0 & d12 > half & d13 < half
  let sampling_delay_ps = (step12 + step13)/2*1e12
  let found = 1
end
if found = 0 & d13 > half & d14 < half
  let sampling_delay_ps = (step13 + step14)/2*1e12
  let found = 1
end
if found = 0 & d14 > half & d15 < half
  let sampling_delay_ps = (step14 + step15)/2*1e12
  let found = 1
end
if found = 0 & d15 > half & d16 < half
  let sampling_delay_ps = (step15 + step16)/2*1e12
  let found = 1
end
let slicer_supply_ua = -iavg*1e6
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_qn_rise_ps = $&clk_to_qn_rise_ps"
echo "clk_edge_ps = $&clk_edge_ps"
echo "sampling_delay_ps = $&sampling_delay_ps"
echo "slicer_supply_ua = $&slicer_supply_ua"
.endc
.end
