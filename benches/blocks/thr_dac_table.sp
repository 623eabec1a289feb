* thr_dac_table: threshold pairs over code, the h1 instance (2.4 mV) and the error-slicer instance (4 mV)
vd vdd 0 {vdd}

* CODE DRIVE
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
xrc0 c0 code0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc1 c1 code1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc2 c2 code2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc3 c3 code3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc4 c4 code4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc5 c5 code5 0 sky130_fd_pr__res_high_po w=0.69 l=2
xrc6 c6 code6 0 sky130_fd_pr__res_high_po w=0.69 l=2

* SUMMING NODE COMMON MODE
* Both DACs sense it as in the lane, from a 0.45 V source behind the preamp's own load resistors.
vsum sum 0 0.45
xrsum_p sum sum_p 0 sky130_fd_pr__res_high_po w=5.73 l=6.3
xrsum_n sum sum_n 0 sky130_fd_pr__res_high_po w=5.73 l=6.3

* DACS
* Each output loaded with the gate capacitance of the slicers it serves.
xh1 vdd 0 code0 code1 code2 code3 code4 code5 0 h1p h1n sum_p sum_n thr_dac step=2.4m
xerr vdd 0 code0 code1 code2 code3 code4 code5 code6 errp errn sum_p sum_n thr_dac step=4m
cw_h1p h1p 0 40f ; wire, est. (four slicer reference gates)
cw_h1n h1n 0 40f ; wire, est. (four slicer reference gates)
cw_errp errp 0 10f ; wire, est. (one slicer reference gate)
cw_errn errn 0 10f ; wire, est. (one slicer reference gate)

.control
op
let supply = v(vdd)
let draw = -i(vd)
set first = $curplot
setplot new
set table = $curplot
let vs = {$first}.supply
let current_ua = 1e6*{$first}.draw
let h1 = vector(64)
let h1cm = vector(64)
let err = vector(128)
let errcm = vector(128)
let code = 0
while code < 128
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let level = b0 * vs
  alter vc0 dc = $&level
  let level = b1 * vs
  alter vc1 dc = $&level
  let level = b2 * vs
  alter vc2 dc = $&level
  let level = b3 * vs
  alter vc3 dc = $&level
  let level = b4 * vs
  alter vc4 dc = $&level
  let level = b5 * vs
  alter vc5 dc = $&level
  let level = b6 * vs
  alter vc6 dc = $&level
  op
  let x1 = v(h1p) - v(h1n)
  let x2 = (v(h1p) + v(h1n))/2
  let x3 = v(errp) - v(errn)
  let x4 = (v(errp) + v(errn))/2
  set point = $curplot
  setplot $table
  if code < 64
    let h1[code] = {$point}.x1
    let h1cm[code] = {$point}.x2
  end
  let err[code] = {$point}.x3
  let errcm[code] = {$point}.x4
  let code = code + 1
end

* H1 INSTANCE
let lsb = (h1[63] - h1[0])/63
let dnl = 0
let inl = 0
let code = 1
while code < 64
  if abs((h1[code] - h1[code-1])/lsb - 1) > dnl
    let dnl = abs((h1[code] - h1[code-1])/lsb - 1)
  end
  if abs((h1[code] - h1[0])/lsb - code) > inl
    let inl = abs((h1[code] - h1[0])/lsb - code)
  end
  let code = code + 1
end
let step_mv = 1000*lsb
let offset_mv = 1000*h1[0]
let full_mv = 1000*h1[63]
let cm_v = h1cm[0]
let cm_span_mv = 1000*(vecmax(h1cm) - vecmin(h1cm))
echo "thr_dac_h1_step_mv = $&step_mv"
echo "thr_dac_h1_offset_mv = $&offset_mv"
echo "thr_dac_h1_full_mv = $&full_mv"
echo "thr_dac_h1_cm_v = $&cm_v"
echo "thr_dac_h1_cm_span_mv = $&cm_span_mv"
echo "thr_dac_h1_dnl_lsb = $&dnl"
echo "thr_dac_h1_inl_lsb = $&inl"

* ERROR-SLICER INSTANCE
let lsb = (err[127] - err[0])/127
let dnl = 0
let inl = 0
let code = 1
while code < 128
  if abs((err[code] - err[code-1])/lsb - 1) > dnl
    let dnl = abs((err[code] - err[code-1])/lsb - 1)
  end
  if abs((err[code] - err[0])/lsb - code) > inl
    let inl = abs((err[code] - err[0])/lsb - code)
  end
  let code = code + 1
end
let step_mv = 1000*lsb
let offset_mv = 1000*err[0]
let full_mv = 1000*err[127]
let cm_v = errcm[0]
let cm_span_mv = 1000*(vecmax(errcm) - vecmin(errcm))
echo "thr_dac_err_step_mv = $&step_mv"
echo "thr_dac_err_offset_mv = $&offset_mv"
echo "thr_dac_err_full_mv = $&full_mv"
echo "thr_dac_err_cm_v = $&cm_v"
echo "thr_dac_err_cm_span_mv = $&cm_span_mv"
echo "thr_dac_err_dnl_lsb = $&dnl"
echo "thr_dac_err_inl_lsb = $&inl"
echo "thr_dac_current_ua = $&current_ua"
.endc
.end
