channel_pad: DRAM driver and board channel into the pad, its ESD, the termination and the attenuator
.include $ROOT/build/channel.spice
.include $ROOT/benches/dram_driver.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* DRAM SIDE
* 32 low bits, 32 high bits, then 01011001; the pad idles high before 1 ns
xdram dram_pad ctl 0 dram_driver
vctl ctl 0 pwl(0 0 9.75e-10 0 1.025e-09 1 2.0975e-08 1 2.1025e-08 0 4.0975e-08 0
+ 4.1025e-08 1 4.16e-08 1 4.165e-08 0 4.2225e-08 0 4.2275e-08 1 4.285e-08 1
+ 4.29e-08 0 4.41e-08 0 4.415e-08 1 4.535e-08 1 4.54e-08 0)

* CHANNEL
xchannel dram_pad pad channel

* RECEIVER
xpad pad inner vddq 0 pad_esd
xterm pad vddq 0 en_b code0 code1 code2 code3 code4 code5 termination
xatt inner att_out vdd 0 cal attenuator
cw_preamp att_out 0 30f ; wire, est. (preamp input)
vcal cal 0 0

* CODE DRIVE
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
ven en_src 0 0
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2
xren en_src en_b 0 sky130_fd_pr__res_high_po w=0.69 l=2

* ZQ REPLICA
* A second termination on the same code lines, its pad held at 0.75 vddq, gives the DC resistance
* that the code search reads without disturbing the channel.
xtermzq zq vddq 0 en_b code0 code1 code2 code3 code4 code5 termination
vzq zq 0 {0.75*vddq}

.control
* CODE NEAREST 50 OHM
op
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let ohm = vector(64)
let best = 0
let code = 0
while code < 64
  let level = (floor(code/1) - 2*floor(code/2)) * vq
  alter vc0 dc = $&level
  let level = (floor(code/2) - 2*floor(code/4)) * vq
  alter vc1 dc = $&level
  let level = (floor(code/4) - 2*floor(code/8)) * vq
  alter vc2 dc = $&level
  let level = (floor(code/8) - 2*floor(code/16)) * vq
  alter vc3 dc = $&level
  let level = (floor(code/16) - 2*floor(code/32)) * vq
  alter vc4 dc = $&level
  let level = (floor(code/32) - 2*floor(code/64)) * vq
  alter vc5 dc = $&level
  op
  let x = (v(vddq) - v(zq)) / i(vzq)
  set point = $curplot
  setplot $table
  let ohm[code] = {$point}.x
  if abs(ohm[code] - 50) < abs(ohm[best] - 50)
    let best = code
  end
  let code = code + 1
end
let level = (floor(best/1) - 2*floor(best/2)) * vq
alter vc0 dc = $&level
let level = (floor(best/2) - 2*floor(best/4)) * vq
alter vc1 dc = $&level
let level = (floor(best/4) - 2*floor(best/8)) * vq
alter vc2 dc = $&level
let level = (floor(best/8) - 2*floor(best/16)) * vq
alter vc3 dc = $&level
let level = (floor(best/16) - 2*floor(best/32)) * vq
alter vc4 dc = $&level
let level = (floor(best/32) - 2*floor(best/64)) * vq
alter vc5 dc = $&level
let best_ohm = ohm[best]
set best_text = "$&best"
set best_ohm_text = "$&best_ohm"

* PAD LEVELS
* Windows are the last 4 UI of each 32-bit run, more than two round trips (17 ns) after its edge.
* The step limit stays at 5 ps: at 1 ps the run took 16 minutes at tt instead of 10 s.
tran 5p 47n
meas tran pad_low_v avg v(pad) from=18.5n to=21n
meas tran pad_high_v avg v(pad) from=38.5n to=41n
let pad_swing_v = pad_high_v - pad_low_v
let swing_ratio = pad_swing_v / {$table}.vq
echo "channel_pad_term_code = $best_text"
echo "channel_pad_term_ohm = $best_ohm_text"
echo "pad_swing_v = $&pad_swing_v"
echo "pad_swing_vddq = $&swing_ratio"
.endc
.end
