* termination_rl: pad return loss with the termination at the code nearest 50 ohm, pad cell and attenuator attached
vd vdd 0 {vdd}
vq vddq 0 {vddq}
ven en_src 0 0

* PORT
* 50 ohm port, DC at vddq (pad high) or at 0 (pad near 0.5 vddq, as with the DRAM pulling down).
vport port 0 dc {vddq} ac 1
xrport port pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=2

* CODE DRIVE
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2
xren en_src en_b 0 sky130_fd_pr__res_high_po w=0.69 l=2

* FRONT END
xpad pad inner vddq 0 pad_esd
xterm pad vddq 0 en_b code0 code1 code2 code3 code4 code5 termination
xatt inner out vdd 0 0 attenuator

* SUMMING NODE
* Real summing node on the attenuator, VREF at code 35 from its own vddq source, so vq carries the termination alone.
* Unused bias outputs sink into diodes like their blocks' own.
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
vqref vddq_ref 0 {vddq}
xladder vddq_ref 0 vddq_ref vddq_ref 0 0 0 vddq_ref vref vref_ladder
xsum out vref outp outn 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd ib_pre ib_dac ib_pole sumnode
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

* TERMINATION ALONE
* Same code, own pad source, for the capacitance that the termination adds to the pad.
valone alone 0 dc {0.75*vddq} ac 1
vqalone vddq_alone 0 {vddq}
xterm_alone alone vddq_alone 0 en_b code0 code1 code2 code3 code4 code5 termination

.control
* CODE NEAREST 50 OHM
* DC resistance of the termination alone, from its vddq current, with the pad near 0.5 vddq.
op
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
alter vport dc = 0
let ohm = vector(64)
let best = 0
let code = 0
while code < 64
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let level = b0 * vq
  alter vc0 dc = $&level
  let level = b1 * vq
  alter vc1 dc = $&level
  let level = b2 * vq
  alter vc2 dc = $&level
  let level = b3 * vq
  alter vc3 dc = $&level
  let level = b4 * vq
  alter vc4 dc = $&level
  let level = b5 * vq
  alter vc5 dc = $&level
  op
  let x = (v(vddq) - v(pad))/(-i(vq))
  set point = $curplot
  setplot $table
  let ohm[code] = {$point}.x
  if abs(ohm[code] - 50) < abs(ohm[best] - 50)
    let best = code
  end
  let code = code + 1
end
let b0 = floor(best/1) - 2*floor(best/2)
let b1 = floor(best/2) - 2*floor(best/4)
let b2 = floor(best/4) - 2*floor(best/8)
let b3 = floor(best/8) - 2*floor(best/16)
let b4 = floor(best/16) - 2*floor(best/32)
let b5 = floor(best/32) - 2*floor(best/64)
let level = b0 * vq
alter vc0 dc = $&level
let level = b1 * vq
alter vc1 dc = $&level
let level = b2 * vq
alter vc2 dc = $&level
let level = b3 * vq
alter vc3 dc = $&level
let level = b4 * vq
alter vc4 dc = $&level
let level = b5 * vq
alter vc5 dc = $&level
set best_text = "$&best"

* RETURN LOSS, PAD HIGH AND PAD LOW
alter vport dc = $&vq
ac dec 40 10meg 1g
let s11 = (v(pad)/(-i(vport)) - 50)/(v(pad)/(-i(vport)) + 50)
let rl = 20*log10(abs(s11))
meas ac rl_high_band max rl from=10meg to=800meg
meas ac rl_high_800m find rl at=800meg
let rl_high = max(rl_high_band, rl_high_800m)
let cpad = 1e15*imag(-i(vport)/v(pad))/(2*pi*frequency)
meas ac cap_high_ff find cpad at=800meg
set rl_high_text = "$&rl_high"
set rl_high_800m_text = "$&rl_high_800m"
set cap_high_text = "$&cap_high_ff"
alter vport dc = 0
ac dec 40 10meg 1g
let s11 = (v(pad)/(-i(vport)) - 50)/(v(pad)/(-i(vport)) + 50)
let rl = 20*log10(abs(s11))
meas ac rl_low_band max rl from=10meg to=800meg
meas ac rl_low_800m find rl at=800meg
let rl_low = max(rl_low_band, rl_low_800m)
let cpad = 1e15*imag(-i(vport)/v(pad))/(2*pi*frequency)
meas ac cap_low_ff find cpad at=800meg
let calone = 1e15*imag(-i(valone)/v(alone))/(2*pi*frequency)
meas ac cap_term_ff find calone at=800meg
let worst = max(rl_low, $rl_high_text)
echo "termination_rl_code = $best_text"
echo "termination_rl_high_db = $rl_high_text"
echo "termination_rl_high_800m_db = $rl_high_800m_text"
echo "termination_rl_low_db = $&rl_low"
echo "termination_rl_low_800m_db = $&rl_low_800m"
echo "termination_rl_pad_cap_high_ff = $cap_high_text"
echo "termination_rl_pad_cap_low_ff = $&cap_low_ff"
echo "termination_rl_term_cap_ff = $&cap_term_ff"
echo "return_loss_db = $&worst"
.endc
.end
