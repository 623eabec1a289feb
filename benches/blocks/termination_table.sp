* termination_table: DC resistance of the termination over code, linearity, the off state and the ZQ replica
vd vdd 0 {vdd}
vq vddq 0 {vddq}
vpad pad 0 {0.75*vddq}
ven en_src 0 0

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

xterm pad vddq 0 en_b code0 code1 code2 code3 code4 code5 termination

* REPLICA
* The ZQ replica and a second termination both at 0.5 vddq, each on its own supply, for the tracking ratio.
vqz vddq_zq 0 {vddq}
vzq zq 0 {0.5*vddq}
vclk clk 0 0
xzq zq vddq_zq vdd 0 0 clk code0 code1 code2 code3 code4 code5 cmp zq_cal
vqh vddq_half 0 {vddq}
vhalf half 0 {0.5*vddq}
xterm_half half vddq_half 0 en_b code0 code1 code2 code3 code4 code5 termination

.control
op
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let ohm = vector(64)
let tracking = vector(64)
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
  let x = (v(vddq) - v(pad))/i(vpad)
  let y = (v(vddq_zq) - v(zq))/i(vzq) / (4*(v(vddq_half) - v(half))/i(vhalf)) - 1
  set point = $curplot
  setplot $table
  let ohm[code] = {$point}.x
  let tracking[code] = 100*{$point}.y
  if abs(ohm[code] - 50) < abs(ohm[best] - 50)
    let best = code
  end
  let code = code + 1
end

* STEPS
* largest step over all codes, and the larger of the two steps next to the nominal code
let step_all = 0
let step_nominal = 0
let code = 1
while code < 64
  let step = 100*(ohm[code-1] - ohm[code])/ohm[code]
  if step > step_all
    let step_all = step
  end
  if (code = best | code = best + 1) & step > step_nominal
    let step_nominal = step
  end
  let code = code + 1
end

* LINEARITY AT THE NOMINAL CODE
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
let level = 0.49 * vq
alter vpad dc = $&level
op
let x = (v(vddq) - v(pad))/i(vpad)
set point = $curplot
setplot $table
let ohm_low = {$point}.x
let level = vq - 0.02
alter vpad dc = $&level
op
let x = (v(vddq) - v(pad))/i(vpad)
set point = $curplot
setplot $table
let ohm_high = {$point}.x

* OFF STATE
alter ven dc = $&vq
let level = 0.49 * vq
alter vpad dc = $&level
op
let x = i(vpad)
set point = $curplot
setplot $table
let off_ua = 1e6*abs({$point}.x)

let ohm_code0 = ohm[0]
let ohm_code32 = ohm[32]
let ohm_code63 = ohm[63]
let ohm_nominal = ohm[best]
let linearity = 100*(ohm_low/ohm_high - 1)
let tracking_nominal = tracking[best]

let tracking_min_signed = vecmin(tracking)
let tracking_max_signed = vecmax(tracking)
echo "termination_ohm_code0 = $&ohm_code0"
echo "termination_ohm_code32 = $&ohm_code32"
echo "termination_ohm_code63 = $&ohm_code63"
echo "termination_code_nominal = $&best"
echo "termination_ohm_nominal = $&ohm_nominal"
echo "termination_step_max_pct = $&step_all"
echo "termination_step_nominal_pct = $&step_nominal"
echo "termination_ohm_low_pad = $&ohm_low"
echo "termination_ohm_high_pad = $&ohm_high"
echo "termination_linearity_pct = $&linearity"
echo "termination_off_ua = $&off_ua"
echo "replica_tracking_nominal_pct = $&tracking_nominal"
echo "replica_tracking_low_pct = $&tracking_min_signed"
echo "replica_tracking_high_pct = $&tracking_max_signed"
.endc
.end
