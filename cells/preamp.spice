.subckt preamp inp inn outp outn vdd vss ibias cal

* TAIL MIRROR
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87 ; 20 uA diode, low density for 0.2 V tail headroom
xmtailp sp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.5 nf=36 ad=47.8 as=49.2 pd=340 ps=350 ; 55x the diode, about 0.9 mA a side
xmtailn sn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.5 nf=36 ad=47.8 as=49.2 pd=340 ps=350 ; matches mtailp

* INPUT PAIR
xminp outn inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=44.2 pd=317 ps=323 ; lvt for gates at 0.26 V; body at vdd raises the threshold so the drain may sit higher
xminn outp inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=44.2 pd=317 ps=323 ; matches minp

* SOURCE DEGENERATION
xrdeg sp sn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 ; sets the low-frequency gain
xcdegp sp sn sky130_fd_pr__cap_mim_m3_1 w=19 l=19 m=2 ; zero for the peaking at 800 MHz, 38 x 38 um in all
xcdegn sn sp sky130_fd_pr__cap_mim_m3_1 w=19 l=19 m=2 ; reversed half, so sp and sn carry equal bottom-plate capacitance

* LOADS
xrloadp outp vss vss sky130_fd_pr__res_high_po w=5.73 l=6.3 ; with the Gm current, output common mode 0.42 to 0.49 V
xrloadn outn vss vss sky130_fd_pr__res_high_po w=5.73 l=6.3

* CALIBRATION SHORT
xmcalinvp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcalinvn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmshortn inp cal inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 ; carries the short at 0.4 V, where the NMOS conducts
xmshortp inp cal_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; kept small, the inputs sit below its threshold
.ends preamp
