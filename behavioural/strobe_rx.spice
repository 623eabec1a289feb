.subckt strobe_rx dqs_t dqs_c coarse0 coarse1 coarse2 coarse3 fine_even0 fine_even1 fine_even2 fine_even3 fine_even4 fine_odd0 fine_odd1 fine_odd2 fine_odd3 fine_odd4 clk0 clk180 vdd vddq vss ibias
rb vdd ibias 50k
bamp a0 vss v = 0.9 + 0.9 * tanh(v(dqs_t, dqs_c) / 0.02)
ra a0 tap0 1k
ca tap0 vss 150f
bt1 b1 vss v = 0.9 + 0.9 * tanh((v(tap0) - 0.9) / 0.05)
rt1 b1 tap1 1k
ct1 tap1 vss 75f
bt2 b2 vss v = 0.9 + 0.9 * tanh((v(tap1) - 0.9) / 0.05)
rt2 b2 tap2 1k
ct2 tap2 vss 75f
bt3 b3 vss v = 0.9 + 0.9 * tanh((v(tap2) - 0.9) / 0.05)
rt3 b3 tap3 1k
ct3 tap3 vss 75f
bt4 b4 vss v = 0.9 + 0.9 * tanh((v(tap3) - 0.9) / 0.05)
rt4 b4 tap4 1k
ct4 tap4 vss 75f
bt5 b5 vss v = 0.9 + 0.9 * tanh((v(tap4) - 0.9) / 0.05)
rt5 b5 tap5 1k
ct5 tap5 vss 75f
bt6 b6 vss v = 0.9 + 0.9 * tanh((v(tap5) - 0.9) / 0.05)
rt6 b6 tap6 1k
ct6 tap6 vss 75f
bt7 b7 vss v = 0.9 + 0.9 * tanh((v(tap6) - 0.9) / 0.05)
rt7 b7 tap7 1k
ct7 tap7 vss 75f
bt8 b8 vss v = 0.9 + 0.9 * tanh((v(tap7) - 0.9) / 0.05)
rt8 b8 tap8 1k
ct8 tap8 vss 75f
bt9 b9 vss v = 0.9 + 0.9 * tanh((v(tap8) - 0.9) / 0.05)
rt9 b9 tap9 1k
ct9 tap9 vss 75f
bt10 b10 vss v = 0.9 + 0.9 * tanh((v(tap9) - 0.9) / 0.05)
rt10 b10 tap10 1k
ct10 tap10 vss 75f
bt11 b11 vss v = 0.9 + 0.9 * tanh((v(tap10) - 0.9) / 0.05)
rt11 b11 tap11 1k
ct11 tap11 vss 75f
bt12 b12 vss v = 0.9 + 0.9 * tanh((v(tap11) - 0.9) / 0.05)
rt12 b12 tap12 1k
ct12 tap12 vss 75f
bt13 b13 vss v = 0.9 + 0.9 * tanh((v(tap12) - 0.9) / 0.05)
rt13 b13 tap13 1k
ct13 tap13 vss 75f
bt14 b14 vss v = 0.9 + 0.9 * tanh((v(tap13) - 0.9) / 0.05)
rt14 b14 tap14 1k
ct14 tap14 vss 75f
bt15 b15 vss v = 0.9 + 0.9 * tanh((v(tap14) - 0.9) / 0.05)
rt15 b15 tap15 1k
ct15 tap15 vss 75f
bsel sel vss v = v(tap0) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 0) < 0.5) + v(tap1) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 1) < 0.5) + v(tap2) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 2) < 0.5) + v(tap3) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 3) < 0.5) + v(tap4) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 4) < 0.5) + v(tap5) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 5) < 0.5) + v(tap6) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 6) < 0.5) + v(tap7) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 7) < 0.5) + v(tap8) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 8) < 0.5) + v(tap9) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 9) < 0.5) + v(tap10) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 10) < 0.5) + v(tap11) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 11) < 0.5) + v(tap12) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 12) < 0.5) + v(tap13) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 13) < 0.5) + v(tap14) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 14) < 0.5) + v(tap15) * (abs(1*(v(coarse0) > 0.9) + 2*(v(coarse1) > 0.9) + 4*(v(coarse2) > 0.9) + 8*(v(coarse3) > 0.9) - 15) < 0.5)
rf sel slow 1k
cf slow vss 60f
* Each fine step moves a phase threshold by 12 mV on a ramp of about 1.2 mV/ps.
bc0 clk0 vss v = 0.9 + 0.9 * tanh((v(slow) - 0.5 - 0.012 * (1*(v(fine_even0) > 0.9) + 2*(v(fine_even1) > 0.9) + 4*(v(fine_even2) > 0.9) + 8*(v(fine_even3) > 0.9) + 16*(v(fine_even4) > 0.9))) / 0.02)
bc1 clk180 vss v = 0.9 + 0.9 * tanh((1.3 + 0.012 * (1*(v(fine_odd0) > 0.9) + 2*(v(fine_odd1) > 0.9) + 4*(v(fine_odd2) > 0.9) + 8*(v(fine_odd3) > 0.9) + 16*(v(fine_odd4) > 0.9)) - v(slow)) / 0.02)
.ends strobe_rx
