* vref_ladder_table: VREF over code, pad-referred through the attenuator ratio of the same corner
vd vdd 0 {vdd}
vq vddq 0 {vddq}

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

xladder vddq 0 code0 code1 code2 code3 code4 code5 vref vref_ladder

* ATTENUATOR RATIO
* Pad at 0.75 vddq from 25 ohm, through the pad cell and attenuator, cal low.
vsrc src 0 {0.75*vddq}
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
xatt inner out vdd 0 0 attenuator

* SUMMING NODE
* Unused bias outputs sink into diodes like their blocks' own.
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xsum out vref outp outn 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd ib_pre ib_dac ib_pole sumnode
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

.control
op
let supply = v(vddq)
let ratio = v(out)/v(pad)
let draw = -i(vq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let a = {$first}.ratio
let current_ua = 1e6*{$first}.draw
let vref = vector(64)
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
  let x = v(vref)
  set point = $curplot
  setplot $table
  let vref[code] = {$point}.x
  let code = code + 1
end

* PAD-REFERRED FIGURES
let lsb = (vref[63] - vref[0])/63
let dnl = 0
let step_min = 1
let code = 1
while code < 64
  let step = vref[code] - vref[code-1]
  if abs(step/lsb - 1) > dnl
    let dnl = abs(step/lsb - 1)
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let inl = 0
let code = 0
while code < 64
  let error = abs((vref[code] - vref[0])/lsb - code)
  if error > inl
    let inl = error
  end
  let code = code + 1
end
let v_code0 = vref[0]
let v_code32 = vref[32]
let v_code63 = vref[63]
let pad_code0 = vref[0]/(a*vq)
let pad_code63 = vref[63]/(a*vq)
let step_pct = 100*lsb/(a*vq)
let step_min_mv = 1000*step_min
echo "vref_ladder_attenuation = $&a"
echo "vref_ladder_v_code0 = $&v_code0"
echo "vref_ladder_v_code32 = $&v_code32"
echo "vref_ladder_v_code63 = $&v_code63"
echo "vref_ladder_pad_code0 = $&pad_code0"
echo "vref_ladder_pad_code63 = $&pad_code63"
echo "vref_ladder_step_pct = $&step_pct"
echo "vref_ladder_step_min_mv = $&step_min_mv"
echo "vref_ladder_current_ua = $&current_ua"
echo "vref_ladder_dnl_lsb = $&dnl"
echo "vref_ladder_inl_lsb = $&inl"
.endc
.end
