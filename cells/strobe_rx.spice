.subckt strobe_rx dqs_t dqs_c coarse0 coarse1 coarse2 coarse3 fine_even0 fine_even1 fine_even2 fine_even3 fine_even4
+ fine_odd0 fine_odd1 fine_odd2 fine_odd3 fine_odd4 clk0 clk180 vdd vddq vss ibias

* INPUT AMPLIFIER
* The amplifier sits on vddq so that the delay line's switching current on vdd does not move its bias.
xmref ibias ibias vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode leaves the bias cell's sink about 0.9 V
xmtail tail ibias vddq vddq sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=8.7 as=9.86 pd=68.35 ps=76.93 $ 15x mirror, 300 uA tail
xmpt ampc dqs_t tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt pair, gates at 0.26..0.54 V, switches fully at 0.28 V
xmpc ampt dqs_c tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrlt ampt vss vss sky130_fd_pr__res_high_po w=0.69 l=2.1 $ 1.5 kohm, about 0.27 V swing at tt
xrlc ampc vss vss sky130_fd_pr__res_high_po w=0.69 l=2.1
cw_ampt ampt vss 5f $ wire, est.
cw_ampc ampc vss 5f $ wire, est.

* CMOS CONVERSION
* The first inverter is AC coupled and biased at its own trip point, so the duty cycle follows the
* strobe crossing and not the mismatch between the amplifier's output level and a logic threshold.
xcc ampt acin sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 25x the inverter gate
xrfb acin cv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33 $ 200 kohm self-bias
xcv1 acin cv1 vdd vss strobe_rx_inv wn=0.6 wp=1.2 l=0.15
xcv2 cv1 cv2 vdd vss strobe_rx_inv wn=0.6 wp=1.2 l=0.15 $ same trip point as the first
xcv3 cv2 cv3 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xcv4 cv3 tap0 vdd vss strobe_rx_inv wn=1 wp=2 l=0.15

* COARSE DELAY LINE
xd1 tap0 tap1 vdd vss strobe_rx_tap
xd2 tap1 tap2 vdd vss strobe_rx_tap
xd3 tap2 tap3 vdd vss strobe_rx_tap
xd4 tap3 tap4 vdd vss strobe_rx_tap
xd5 tap4 tap5 vdd vss strobe_rx_tap
xd6 tap5 tap6 vdd vss strobe_rx_tap
xd7 tap6 tap7 vdd vss strobe_rx_tap
xd8 tap7 tap8 vdd vss strobe_rx_tap
xd9 tap8 tap9 vdd vss strobe_rx_tap
xd10 tap9 tap10 vdd vss strobe_rx_tap
xd11 tap10 tap11 vdd vss strobe_rx_tap
xd12 tap11 tap12 vdd vss strobe_rx_tap
xd13 tap12 tap13 vdd vss strobe_rx_tap
xd14 tap13 tap14 vdd vss strobe_rx_tap
xd15 tap14 tap15 vdd vss strobe_rx_tap
xd16 tap15 tapend vdd vss strobe_rx_tap $ dummy, gives tap15 the load of the others

* COARSE DECODER
xic0 coarse0 cb0 vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xic1 coarse1 cb1 vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xic2 coarse2 cb2 vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xic3 coarse3 cb3 vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xpa0 coarse0 coarse1 sa0 vdd vss strobe_rx_nor2
xpa1 cb0 coarse1 sa1 vdd vss strobe_rx_nor2
xpa2 coarse0 cb1 sa2 vdd vss strobe_rx_nor2
xpa3 cb0 cb1 sa3 vdd vss strobe_rx_nor2
xpb0 coarse2 coarse3 sb0 vdd vss strobe_rx_nor2
xpb1 cb2 coarse3 sb1 vdd vss strobe_rx_nor2
xpb2 coarse2 cb3 sb2 vdd vss strobe_rx_nor2
xpb3 cb2 cb3 sb3 vdd vss strobe_rx_nor2

* TAP SELECT
* Each tap sees one NAND2 whose other input is its own one-hot line, so every tap ahead of the selected one
* carries the same load; predecoded lines straight into a NAND3 changed the tap load with the code group.
xo0 sa0 sb0 one0 vdd vss strobe_rx_and2
xo1 sa1 sb0 one1 vdd vss strobe_rx_and2
xo2 sa2 sb0 one2 vdd vss strobe_rx_and2
xo3 sa3 sb0 one3 vdd vss strobe_rx_and2
xo4 sa0 sb1 one4 vdd vss strobe_rx_and2
xo5 sa1 sb1 one5 vdd vss strobe_rx_and2
xo6 sa2 sb1 one6 vdd vss strobe_rx_and2
xo7 sa3 sb1 one7 vdd vss strobe_rx_and2
xo8 sa0 sb2 one8 vdd vss strobe_rx_and2
xo9 sa1 sb2 one9 vdd vss strobe_rx_and2
xo10 sa2 sb2 one10 vdd vss strobe_rx_and2
xo11 sa3 sb2 one11 vdd vss strobe_rx_and2
xo12 sa0 sb3 one12 vdd vss strobe_rx_and2
xo13 sa1 sb3 one13 vdd vss strobe_rx_and2
xo14 sa2 sb3 one14 vdd vss strobe_rx_and2
xo15 sa3 sb3 one15 vdd vss strobe_rx_and2
xs0 tap0 one0 ns0 vdd vss strobe_rx_nand2s
xs1 tap1 one1 ns1 vdd vss strobe_rx_nand2s
xs2 tap2 one2 ns2 vdd vss strobe_rx_nand2s
xs3 tap3 one3 ns3 vdd vss strobe_rx_nand2s
xs4 tap4 one4 ns4 vdd vss strobe_rx_nand2s
xs5 tap5 one5 ns5 vdd vss strobe_rx_nand2s
xs6 tap6 one6 ns6 vdd vss strobe_rx_nand2s
xs7 tap7 one7 ns7 vdd vss strobe_rx_nand2s
xs8 tap8 one8 ns8 vdd vss strobe_rx_nand2s
xs9 tap9 one9 ns9 vdd vss strobe_rx_nand2s
xs10 tap10 one10 ns10 vdd vss strobe_rx_nand2s
xs11 tap11 one11 ns11 vdd vss strobe_rx_nand2s
xs12 tap12 one12 ns12 vdd vss strobe_rx_nand2s
xs13 tap13 one13 ns13 vdd vss strobe_rx_nand2s
xs14 tap14 one14 ns14 vdd vss strobe_rx_nand2s
xs15 tap15 one15 ns15 vdd vss strobe_rx_nand2s
xg0 ns0 ns1 ns2 ns3 og0 vdd vss strobe_rx_nand4
xg1 ns4 ns5 ns6 ns7 og1 vdd vss strobe_rx_nand4
xg2 ns8 ns9 ns10 ns11 og2 vdd vss strobe_rx_nand4
xg3 ns12 ns13 ns14 ns15 og3 vdd vss strobe_rx_nand4
xh0 og0 og1 oh0 vdd vss strobe_rx_nor2
xh1 og2 og3 oh1 vdd vss strobe_rx_nor2
xmux oh0 oh1 sel vdd vss strobe_rx_nand2
cw_tapbus og0 vss 5f $ wire, est.
cw_sel sel vss 10f $ wire, est.

* PHASE SPLIT
* The pass gate stands in for the inverter that clk180 has and clk0 lacks, so both phases see two stages.
xsp0a sel sp0a vdd vss strobe_rx_inv wn=1 wp=2 l=0.15
xsp0b sp0a sp0 vdd vss strobe_rx_inv wn=1 wp=2 l=0.15
xsp1n sel vdd sp1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate
xsp1p sel vss sp1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1b sp1a sp1 vdd vss strobe_rx_inv wn=1 wp=2 l=0.15

* FINE TRIM
xte sp0 te fine_even0 fine_even1 fine_even2 fine_even3 fine_even4 vdd vss strobe_rx_trim
xto sp1 to fine_odd0 fine_odd1 fine_odd2 fine_odd3 fine_odd4 vdd vss strobe_rx_trim

* CLOCK BUFFERS
xbe1 te be vdd vss strobe_rx_inv wn=1 wp=2 l=0.15
xbe2 be clk0 vdd vss strobe_rx_inv wn=3 wp=7 l=0.15 $ 80 fF of slicer, select and divider clock pins
xbo1 to bo vdd vss strobe_rx_inv wn=1 wp=2 l=0.15
xbo2 bo clk180 vdd vss strobe_rx_inv wn=3 wp=7 l=0.15
cw_clk0 clk0 vss 30f $ wire, est.
cw_clk180 clk180 vss 30f $ wire, est.
.ends strobe_rx

.subckt strobe_rx_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends strobe_rx_inv

* One coarse tap: two inverters loaded by the next tap and its select gate
.subckt strobe_rx_tap in out vdd vss
xi1 in mid vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xi2 mid out vdd vss strobe_rx_inv wn=0.42 wp=0.95 l=0.15 $ wider PMOS for the select gate's load, keeps rise and fall equal
.ends strobe_rx_tap

.subckt strobe_rx_nand2 a b y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends strobe_rx_nand2

.subckt strobe_rx_nand2s a b y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ tap input at the output end
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends strobe_rx_nand2s

.subckt strobe_rx_and2 a b y vdd vss
xmn1 yb a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi yb y vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
.ends strobe_rx_and2

.subckt strobe_rx_nand4 a b c d y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends strobe_rx_nand4

.subckt strobe_rx_nor2 a b y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_rx_nor2

* The first inverter drives 1, 2, 4, 8 and 16 units of switched load (MIM top plate on the clock node, NMOS switch
* at its bottom plate); an off unit leaves its bottom plate floating, so it adds only its junction in series
.subckt strobe_rx_trim in out b0 b1 b2 b3 b4 vdd vss
xi1 in n1 vdd vss strobe_rx_inv wn=2 wp=6 l=0.15 $ sets the step, about 5 ps per unit at tt; wide PMOS keeps the loaded falling edge with the rising one
xi2 n1 out vdd vss strobe_rx_inv wn=1 wp=2 l=0.15

* SWITCHED LOAD
xc0 n1 bot0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.55 $ 3.1 fF unit
xm0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ switch R x C well under the edge
xc1 n1 bot1 sky130_fd_pr__cap_mim_m3_1 w=1 l=3.10
xm1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=1 ad=0.378 as=0.378 pd=3.18 ps=3.18
xc2 n1 bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=6.20
xm2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.60 l=0.15 nf=1 ad=0.755 as=0.755 pd=5.79 ps=5.79
xc3 n1 bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=12.40
xm3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5.21 l=0.15 nf=1 ad=1.510 as=1.510 pd=11.00 ps=11.00
xc4 n1 bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=24.80
xm4 bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 nf=1 ad=3.021 as=3.021 pd=21.41 ps=21.41
.ends strobe_rx_trim
