slicer_threshold: effective threshold against refp - refn, input common mode and trim code

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
vt0 tlo 0 0
vt1 thi 0 {vdd}

* CLOCK
vck clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)

* SLICERS
* Slicer k sees inp - inn = v_k from 500 ohm, and its own refp - refn (0.45 V common mode) and trim code.
* Each run clocks twice and the second decision moves v_k by a halving step, eleven times.
xa0 ck0a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb0 ck0a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc0 ck0 ck0a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd0 ck0 ck0a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi0 si0 0 dc 0.175000
vj0 sj0 0 dc 0.725000
xri0 si0 ip0 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj0 sj0 in0 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp0 rp0 0 dc 0.175000
vrn0 rn0 0 dc 0.725000
x0 ip0 in0 rp0 rn0 ck0 op0 on0 vdd vss tlo tlo tlo tlo tlo thi slicer
cp0 op0 vss 5f
cn0 on0 vss 5f
xa1 ck1a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb1 ck1a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc1 ck1 ck1a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd1 ck1 ck1a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi1 si1 0 dc 0.300000
vj1 sj1 0 dc 0.600000
xri1 si1 ip1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj1 sj1 in1 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp1 rp1 0 dc 0.300000
vrn1 rn1 0 dc 0.600000
x1 ip1 in1 rp1 rn1 ck1 op1 on1 vdd vss tlo tlo tlo tlo tlo thi slicer
cp1 op1 vss 5f
cn1 on1 vss 5f
xa2 ck2a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb2 ck2a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc2 ck2 ck2a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd2 ck2 ck2a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi2 si2 0 dc 0.400000
vj2 sj2 0 dc 0.500000
xri2 si2 ip2 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj2 sj2 in2 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp2 rp2 0 dc 0.400000
vrn2 rn2 0 dc 0.500000
x2 ip2 in2 rp2 rn2 ck2 op2 on2 vdd vss tlo tlo tlo tlo tlo thi slicer
cp2 op2 vss 5f
cn2 on2 vss 5f
xa3 ck3a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb3 ck3a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc3 ck3 ck3a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd3 ck3 ck3a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi3 si3 0 dc 0.450000
vj3 sj3 0 dc 0.450000
xri3 si3 ip3 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj3 sj3 in3 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp3 rp3 0 dc 0.450000
vrn3 rn3 0 dc 0.450000
x3 ip3 in3 rp3 rn3 ck3 op3 on3 vdd vss tlo tlo tlo tlo tlo thi slicer
cp3 op3 vss 5f
cn3 on3 vss 5f
xa4 ck4a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb4 ck4a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc4 ck4 ck4a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd4 ck4 ck4a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi4 si4 0 dc 0.500000
vj4 sj4 0 dc 0.400000
xri4 si4 ip4 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj4 sj4 in4 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp4 rp4 0 dc 0.500000
vrn4 rn4 0 dc 0.400000
x4 ip4 in4 rp4 rn4 ck4 op4 on4 vdd vss tlo tlo tlo tlo tlo thi slicer
cp4 op4 vss 5f
cn4 on4 vss 5f
xa5 ck5a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb5 ck5a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc5 ck5 ck5a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd5 ck5 ck5a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi5 si5 0 dc 0.600000
vj5 sj5 0 dc 0.300000
xri5 si5 ip5 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj5 sj5 in5 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp5 rp5 0 dc 0.600000
vrn5 rn5 0 dc 0.300000
x5 ip5 in5 rp5 rn5 ck5 op5 on5 vdd vss tlo tlo tlo tlo tlo thi slicer
cp5 op5 vss 5f
cn5 on5 vss 5f
xa6 ck6a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb6 ck6a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc6 ck6 ck6a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd6 ck6 ck6a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi6 si6 0 dc 0.725000
vj6 sj6 0 dc 0.175000
xri6 si6 ip6 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj6 sj6 in6 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp6 rp6 0 dc 0.725000
vrn6 rn6 0 dc 0.175000
x6 ip6 in6 rp6 rn6 ck6 op6 on6 vdd vss tlo tlo tlo tlo tlo thi slicer
cp6 op6 vss 5f
cn6 on6 vss 5f
xa7 ck7a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb7 ck7a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc7 ck7 ck7a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd7 ck7 ck7a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi7 si7 0 dc 0.450000
vj7 sj7 0 dc 0.450000
xri7 si7 ip7 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj7 sj7 in7 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp7 rp7 0 dc 0.450000
vrn7 rn7 0 dc 0.450000
x7 ip7 in7 rp7 rn7 ck7 op7 on7 vdd vss tlo tlo tlo tlo tlo tlo slicer
cp7 op7 vss 5f
cn7 on7 vss 5f
xa8 ck8a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb8 ck8a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc8 ck8 ck8a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd8 ck8 ck8a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi8 si8 0 dc 0.450000
vj8 sj8 0 dc 0.450000
xri8 si8 ip8 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj8 sj8 in8 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp8 rp8 0 dc 0.450000
vrn8 rn8 0 dc 0.450000
x8 ip8 in8 rp8 rn8 ck8 op8 on8 vdd vss thi thi thi thi thi tlo slicer
cp8 op8 vss 5f
cn8 on8 vss 5f
xa9 ck9a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb9 ck9a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc9 ck9 ck9a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd9 ck9 ck9a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi9 si9 0 dc 0.450000
vj9 sj9 0 dc 0.450000
xri9 si9 ip9 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj9 sj9 in9 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp9 rp9 0 dc 0.450000
vrn9 rn9 0 dc 0.450000
x9 ip9 in9 rp9 rn9 ck9 op9 on9 vdd vss thi tlo tlo tlo tlo thi slicer
cp9 op9 vss 5f
cn9 on9 vss 5f
xa10 ck10a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb10 ck10a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc10 ck10 ck10a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd10 ck10 ck10a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi10 si10 0 dc 0.450000
vj10 sj10 0 dc 0.450000
xri10 si10 ip10 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj10 sj10 in10 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp10 rp10 0 dc 0.450000
vrn10 rn10 0 dc 0.450000
x10 ip10 in10 rp10 rn10 ck10 op10 on10 vdd vss thi thi thi thi thi thi slicer
cp10 op10 vss 5f
cn10 on10 vss 5f
xa11 ck11a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb11 ck11a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc11 ck11 ck11a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd11 ck11 ck11a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi11 si11 0 dc 0.550000
vj11 sj11 0 dc 0.250000
xri11 si11 ip11 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj11 sj11 in11 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp11 rp11 0 dc 0.600000
vrn11 rn11 0 dc 0.300000
x11 ip11 in11 rp11 rn11 ck11 op11 on11 vdd vss tlo tlo tlo tlo tlo thi slicer
cp11 op11 vss 5f
cn11 on11 vss 5f
xa12 ck12a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xb12 ck12a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xc12 ck12 ck12a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd12 ck12 ck12a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
vi12 si12 0 dc 0.650000
vj12 sj12 0 dc 0.350000
xri12 si12 ip12 vss sky130_fd_pr__res_high_po w=1.41 l=1
xrj12 sj12 in12 vss sky130_fd_pr__res_high_po w=1.41 l=1
vrp12 rp12 0 dc 0.600000
vrn12 rn12 0 dc 0.300000
x12 ip12 in12 rp12 rn12 ck12 op12 on12 vdd vss tlo tlo tlo tlo tlo thi slicer
cp12 op12 vss 5f
cn12 on12 vss 5f

.tran 2p 2.4n

.control
let v0 = -0.55
let h0 = 0.16
let v1 = -0.3
let h1 = 0.16
let v2 = -0.1
let h2 = 0.16
let v3 = 0.0
let h3 = 0.16
let v4 = 0.1
let h4 = 0.16
let v5 = 0.3
let h5 = 0.16
let v6 = 0.55
let h6 = 0.16
let v7 = 0.0
let h7 = 0.12
let v8 = 0.0
let h8 = 0.12
let v9 = 0.0
let h9 = 0.12
let v10 = 0.0
let h10 = 0.12
let v11 = 0.3
let h11 = 0.16
let v12 = 0.3
let h12 = 0.16
let n = 0
while n < 11
  run
  let d0 = v(op0)[length(v(op0))-1]
  let h0 = h0/2
  if d0 > v(vdd)[0]/2
    let v0 = v0 - h0
  else
    let v0 = v0 + h0
  end
  alter vi0 dc = 0.45 + v0/2
  alter vj0 dc = 0.45 - v0/2
  let d1 = v(op1)[length(v(op1))-1]
  let h1 = h1/2
  if d1 > v(vdd)[0]/2
    let v1 = v1 - h1
  else
    let v1 = v1 + h1
  end
  alter vi1 dc = 0.45 + v1/2
  alter vj1 dc = 0.45 - v1/2
  let d2 = v(op2)[length(v(op2))-1]
  let h2 = h2/2
  if d2 > v(vdd)[0]/2
    let v2 = v2 - h2
  else
    let v2 = v2 + h2
  end
  alter vi2 dc = 0.45 + v2/2
  alter vj2 dc = 0.45 - v2/2
  let d3 = v(op3)[length(v(op3))-1]
  let h3 = h3/2
  if d3 > v(vdd)[0]/2
    let v3 = v3 - h3
  else
    let v3 = v3 + h3
  end
  alter vi3 dc = 0.45 + v3/2
  alter vj3 dc = 0.45 - v3/2
  let d4 = v(op4)[length(v(op4))-1]
  let h4 = h4/2
  if d4 > v(vdd)[0]/2
    let v4 = v4 - h4
  else
    let v4 = v4 + h4
  end
  alter vi4 dc = 0.45 + v4/2
  alter vj4 dc = 0.45 - v4/2
  let d5 = v(op5)[length(v(op5))-1]
  let h5 = h5/2
  if d5 > v(vdd)[0]/2
    let v5 = v5 - h5
  else
    let v5 = v5 + h5
  end
  alter vi5 dc = 0.45 + v5/2
  alter vj5 dc = 0.45 - v5/2
  let d6 = v(op6)[length(v(op6))-1]
  let h6 = h6/2
  if d6 > v(vdd)[0]/2
    let v6 = v6 - h6
  else
    let v6 = v6 + h6
  end
  alter vi6 dc = 0.45 + v6/2
  alter vj6 dc = 0.45 - v6/2
  let d7 = v(op7)[length(v(op7))-1]
  let h7 = h7/2
  if d7 > v(vdd)[0]/2
    let v7 = v7 - h7
  else
    let v7 = v7 + h7
  end
  alter vi7 dc = 0.45 + v7/2
  alter vj7 dc = 0.45 - v7/2
  let d8 = v(op8)[length(v(op8))-1]
  let h8 = h8/2
  if d8 > v(vdd)[0]/2
    let v8 = v8 - h8
  else
    let v8 = v8 + h8
  end
  alter vi8 dc = 0.45 + v8/2
  alter vj8 dc = 0.45 - v8/2
  let d9 = v(op9)[length(v(op9))-1]
  let h9 = h9/2
  if d9 > v(vdd)[0]/2
    let v9 = v9 - h9
  else
    let v9 = v9 + h9
  end
  alter vi9 dc = 0.45 + v9/2
  alter vj9 dc = 0.45 - v9/2
  let d10 = v(op10)[length(v(op10))-1]
  let h10 = h10/2
  if d10 > v(vdd)[0]/2
    let v10 = v10 - h10
  else
    let v10 = v10 + h10
  end
  alter vi10 dc = 0.45 + v10/2
  alter vj10 dc = 0.45 - v10/2
  let d11 = v(op11)[length(v(op11))-1]
  let h11 = h11/2
  if d11 > v(vdd)[0]/2
    let v11 = v11 - h11
  else
    let v11 = v11 + h11
  end
  alter vi11 dc = 0.4 + v11/2
  alter vj11 dc = 0.4 - v11/2
  let d12 = v(op12)[length(v(op12))-1]
  let h12 = h12/2
  if d12 > v(vdd)[0]/2
    let v12 = v12 - h12
  else
    let v12 = v12 + h12
  end
  alter vi12 dc = 0.5 + v12/2
  alter vj12 dc = 0.5 - v12/2
  destroy all
  let n = n + 1
end
* thresholds
let thr_ref_m550_mv = v0*1e3
echo "thr_ref_m550_mv = $&thr_ref_m550_mv"
let thr_ref_m300_mv = v1*1e3
echo "thr_ref_m300_mv = $&thr_ref_m300_mv"
let thr_ref_m100_mv = v2*1e3
echo "thr_ref_m100_mv = $&thr_ref_m100_mv"
let thr_ref_0_mv = v3*1e3
echo "thr_ref_0_mv = $&thr_ref_0_mv"
let thr_ref_p100_mv = v4*1e3
echo "thr_ref_p100_mv = $&thr_ref_p100_mv"
let thr_ref_p300_mv = v5*1e3
echo "thr_ref_p300_mv = $&thr_ref_p300_mv"
let thr_ref_p550_mv = v6*1e3
echo "thr_ref_p550_mv = $&thr_ref_p550_mv"
let thr_code0_mv = v7*1e3
echo "thr_code0_mv = $&thr_code0_mv"
let thr_code31_mv = v8*1e3
echo "thr_code31_mv = $&thr_code31_mv"
let thr_code33_mv = v9*1e3
echo "thr_code33_mv = $&thr_code33_mv"
let thr_code63_mv = v10*1e3
echo "thr_code63_mv = $&thr_code63_mv"
let thr_ref_p300_cm400_mv = v11*1e3
echo "thr_ref_p300_cm400_mv = $&thr_ref_p300_cm400_mv"
let thr_ref_p300_cm500_mv = v12*1e3
echo "thr_ref_p300_cm500_mv = $&thr_ref_p300_cm500_mv"
* gain and linearity against refp - refn
let threshold_gain = (v5 - v1)/0.6
let fit_offset = (v1 + v5)/2
let e0 = abs(v0 - fit_offset - threshold_gain*(-0.55))
let e2 = abs(v2 - fit_offset - threshold_gain*(-0.1))
let e3 = abs(v3 - fit_offset)
let e4 = abs(v4 - fit_offset - threshold_gain*0.1)
let e6 = abs(v6 - fit_offset - threshold_gain*0.55)
let threshold_nonlinearity_mv = max(max(max(e0, e2), max(e3, e4)), e6)*1e3
let cm_shift_mv = abs(v11 - v12)*1e3
* trim
let trim_up_mv = (v7 - v3)*1e3
let trim_down_mv = (v3 - v10)*1e3
let trim_step_mv = (v7 - v10)*1e3/63
let trim_step_mid_mv = (v8 - v9)*1e3/2
let offset_code32_mv = abs(v3)*1e3
echo "threshold_gain = $&threshold_gain"
echo "threshold_nonlinearity_mv = $&threshold_nonlinearity_mv"
echo "cm_shift_mv = $&cm_shift_mv"
echo "trim_up_mv = $&trim_up_mv"
echo "trim_down_mv = $&trim_down_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_mid_mv = $&trim_step_mid_mv"
echo "offset_code32_mv = $&offset_code32_mv"
.endc
.end
