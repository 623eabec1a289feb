.subckt strobe_rx dqs_t dqs_c coarse0 coarse1 coarse2 coarse3 fine_even0 fine_even1 fine_even2 fine_even3 fine_even4
+ fine_odd0 fine_odd1 fine_odd2 fine_odd3 fine_odd4 clk0 clk180 vdd vddq vss ibias

* INPUT LOAD
* The strobe legs share the DQ attenuator, whose compensation expects the preamp's gate (0.22 to 0.30 pF)
* rather than this small input pair. MIM to vss on each leg stands in for that gate, and being MIM like the
* attenuator's own capacitors, it holds the compensation across the cap corners.
xcint dqs_t vss sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 $ 238 fF, set on bench attenuator_ac
xcinc dqs_c vss sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75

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
xrfb acin cv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16.5 $ 100 kohm self-bias, settles in about 10 ns
xcv1 acin cv1 vdd vss strobe_rx_inv wn=0.6 wp=1.2 l=0.15
xcv2 cv1 cv2 vdd vss strobe_rx_inv wn=0.6 wp=1.2 l=0.15 $ same trip point as the first
xd0 cv2 tap0 vdd vss strobe_rx_tap $ a full tap, so tap 1 is driven like every later tap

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
xpa0 coarse0 coarse1 sa0n vdd vss strobe_rx_nor2
xpa1 cb0 coarse1 sa1n vdd vss strobe_rx_nor2
xpa2 coarse0 cb1 sa2n vdd vss strobe_rx_nor2
xpa3 cb0 cb1 sa3n vdd vss strobe_rx_nor2
xpb0 coarse2 coarse3 sb0n vdd vss strobe_rx_nor2
xpb1 cb2 coarse3 sb1n vdd vss strobe_rx_nor2
xpb2 coarse2 cb3 sb2n vdd vss strobe_rx_nor2
xpb3 cb2 cb3 sb3n vdd vss strobe_rx_nor2

* SELECT LINES
* The transmission gates couple their channel swing into these lines, and a line that rippled with the
* unselected taps moved the selected edge by up to 5 ps (ss_n40C_1v71). Each line is buffered and held by
* a gate capacitor that is on while the line enables its gates.
xna0 sa0n sa0b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsa0 sa0b sa0 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdna0 vss sa0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa0 vdd sa0b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna1 sa1n sa1b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsa1 sa1b sa1 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdna1 vss sa1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa1 vdd sa1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna2 sa2n sa2b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsa2 sa2b sa2 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdna2 vss sa2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa2 vdd sa2b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna3 sa3n sa3b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsa3 sa3b sa3 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdna3 vss sa3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa3 vdd sa3b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb0 sb0n sb0b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsb0 sb0b sb0 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdnb0 vss sb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb0 vdd sb0b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb1 sb1n sb1b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsb1 sb1b sb1 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdnb1 vss sb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb1 vdd sb1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb2 sb2n sb2b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsb2 sb2b sb2 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdnb2 vss sb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb2 vdd sb2b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb3 sb3n sb3b vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsb3 sb3b sb3 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xdnb3 vss sb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb3 vdd sb3b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAP SELECT
* Every tap reaches the select output through the same buffer, two transmission gates, a group gate and two
* inverters, so the coarse delay grows by one tap at every code. coarse0 and coarse1 pick one tap in each
* group of four, coarse2 and coarse3 pick the group. The unselected group gates hold their outputs high.
xm0 tap0 mb0 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm1 tap1 mb1 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm2 tap2 mb2 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm3 tap3 mb3 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm4 tap4 mb4 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm5 tap5 mb5 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm6 tap6 mb6 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm7 tap7 mb7 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm8 tap8 mb8 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm9 tap9 mb9 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm10 tap10 mb10 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm11 tap11 mb11 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm12 tap12 mb12 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm13 tap13 mb13 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm14 tap14 mb14 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xm15 tap15 mb15 vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15
xt0 mb0 grp0 sa0 sa0b vdd vss strobe_rx_tg
xt1 mb1 grp0 sa1 sa1b vdd vss strobe_rx_tg
xt2 mb2 grp0 sa2 sa2b vdd vss strobe_rx_tg
xt3 mb3 grp0 sa3 sa3b vdd vss strobe_rx_tg
xt4 mb4 grp1 sa0 sa0b vdd vss strobe_rx_tg
xt5 mb5 grp1 sa1 sa1b vdd vss strobe_rx_tg
xt6 mb6 grp1 sa2 sa2b vdd vss strobe_rx_tg
xt7 mb7 grp1 sa3 sa3b vdd vss strobe_rx_tg
xt8 mb8 grp2 sa0 sa0b vdd vss strobe_rx_tg
xt9 mb9 grp2 sa1 sa1b vdd vss strobe_rx_tg
xt10 mb10 grp2 sa2 sa2b vdd vss strobe_rx_tg
xt11 mb11 grp2 sa3 sa3b vdd vss strobe_rx_tg
xt12 mb12 grp3 sa0 sa0b vdd vss strobe_rx_tg
xt13 mb13 grp3 sa1 sa1b vdd vss strobe_rx_tg
xt14 mb14 grp3 sa2 sa2b vdd vss strobe_rx_tg
xt15 mb15 grp3 sa3 sa3b vdd vss strobe_rx_tg
xg0 grp0 sb0 gb0 vdd vss strobe_rx_nand2
xg1 grp1 sb1 gb1 vdd vss strobe_rx_nand2
xg2 grp2 sb2 gb2 vdd vss strobe_rx_nand2
xg3 grp3 sb3 gb3 vdd vss strobe_rx_nand2
xu0 gb0 mux sb0 sb0b vdd vss strobe_rx_tg
xu1 gb1 mux sb1 sb1b vdd vss strobe_rx_tg
xu2 gb2 mux sb2 sb2b vdd vss strobe_rx_tg
xu3 gb3 mux sb3 sb3b vdd vss strobe_rx_tg
xf1 mux muxb vdd vss strobe_rx_inv wn=1.26 wp=2.52 l=0.15
xf2 muxb sel vdd vss strobe_rx_inv wn=3 wp=6 l=0.15
cw_grp0 grp0 vss 3f $ wire, est.
cw_grp1 grp1 vss 3f $ wire, est.
cw_grp2 grp2 vss 3f $ wire, est.
cw_grp3 grp3 vss 3f $ wire, est.
cw_mux mux vss 5f $ wire, est.
cw_sel sel vss 10f $ wire, est.

* PHASE SPLIT
* The pass gate stands in for the inverter that clk180 has and clk0 lacks, so both phases see two stages.
xsp0n sel vdd sp0a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate
xsp0p sel vss sp0a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 3:1, the rising edge passes the pfet
xsp0b sp0a sp0 vdd vss strobe_rx_inv wn=2 wp=4.5 l=0.15
xsp1a sel sp1a vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xsp1b sp1a sp1 vdd vss strobe_rx_inv wn=2 wp=4.5 l=0.15

* FINE TRIM
xte sp0 te fine_even0 fine_even1 fine_even2 fine_even3 fine_even4 vdd vss strobe_rx_trim
xto sp1 to fine_odd0 fine_odd1 fine_odd2 fine_odd3 fine_odd4 vdd vss strobe_rx_trim

* CLOCK BUFFERS
* Sized for about 50 ps edges (10 to 90 %) at the slow corners into three slicers at 15 fF, dfe_select and clkdiv
* on clk0 (106 fF with the lane's wire) and two slicers and dfe_select on clk180 (71 fF). The first stage is about
* the size of the trim's second inverter, so both trim nodes carry nearly the same load.
xbe1 te be1 vdd vss strobe_rx_inv wn=3.4 wp=9 l=0.15
xbe2 be1 be2 vdd vss strobe_rx_drv wn=8 wp=22 nf=2
xbe3 be2 clk0 vdd vss strobe_rx_drv wn=20 wp=56 nf=4
xbo1 to bo1 vdd vss strobe_rx_inv wn=3.4 wp=9 l=0.15
xbo2 bo1 bo2 vdd vss strobe_rx_drv wn=6 wp=16 nf=2
xbo3 bo2 clk180 vdd vss strobe_rx_drv wn=14 wp=40 nf=4
cw_clk0 clk0 vss 30f $ wire, est.
cw_clk180 clk180 vss 30f $ wire, est.
.ends strobe_rx

.subckt strobe_rx_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends strobe_rx_inv

.subckt strobe_rx_drv in out vdd vss wn=4 wp=8 nf=2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.145*wn} as={0.29*wn*(nf/2+1)/nf} pd={wn+0.29*nf} ps={(nf/2+1)*(2*wn/nf+0.58)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.145*wp} as={0.29*wp*(nf/2+1)/nf} pd={wp+0.29*nf} ps={(nf/2+1)*(2*wp/nf+0.58)}
.ends strobe_rx_drv

* Both inverters of a tap carry the same load, so a rising and a falling edge take the same time through it and
* the duty cycle holds along the line.
.subckt strobe_rx_tap in out vdd vss
xi1 in mid vdd vss strobe_rx_inv wn=1.2 wp=2.4 l=0.15 $ about 56 ps a tap at ff_n40C_1v89
xi2 mid out vdd vss strobe_rx_inv wn=1.2 wp=2.4 l=0.15
xdummy mid spare vdd vss strobe_rx_inv wn=0.84 wp=1.68 l=0.15 $ same as the select buffer on out
.ends strobe_rx_tap

.subckt strobe_rx_tg a y en enb vdd vss
xmn a en y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a enb y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strobe_rx_tg

* Input a is next to the output and carries the clock; b is a static enable.
.subckt strobe_rx_nand2 a b y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the group gate's edges between ss_n40C_1v71 and ff_n40C_1v89
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends strobe_rx_nand2

.subckt strobe_rx_nor2 a b y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_rx_nor2

* Two equal inverters, each loaded with 1, 2, 4, 8 and 16 NMOS gate capacitors. A code bit pulls the sources
* and drains of its capacitors low, so the channel forms while the clock node is high; otherwise they sit at
* vdd and the gate sees only depletion and overlap. No node floats, so the delay does not depend on when a
* code was set. A rising edge on n1 is a falling one on out, which cancels most of the capacitors'
* rise-fall difference.
.subckt strobe_rx_trim in out b0 b1 b2 b3 b4 vdd vss
xi1 in n1 vdd vss strobe_rx_inv wn=3.4 wp=8 l=0.15 $ sets the step, about 3.3 ps a code at tt
xi2 n1 out vdd vss strobe_rx_inv wn=3.4 wp=8 l=0.15

* CODE LINES
xc0 b0 off0 vdd vss strobe_rx_inv wn=0.42 wp=0.84 l=0.15
xc1 b1 off1 vdd vss strobe_rx_inv wn=0.5 wp=1 l=0.15
xc2 b2 off2 vdd vss strobe_rx_inv wn=1 wp=2 l=0.15
xc3 b3 off3 vdd vss strobe_rx_inv wn=2 wp=4 l=0.15
xc4 b4 off4 vdd vss strobe_rx_inv wn=4 wp=8 l=0.15 $ scaled with its load, so a new code reaches the capacitors within about 50 ps

* SWITCHED LOAD
xma0 off0 n1 off0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1 off1 n1 off1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xma2 off2 n1 off2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xma3 off3 n1 off3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xma4 off4 n1 off4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xmb0 off0 out off0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 off1 out off1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmb2 off2 out off2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmb3 off3 out off3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmb4 off4 out off4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
.ends strobe_rx_trim
