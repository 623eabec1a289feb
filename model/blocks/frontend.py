"""Static tables of the front end (termination, attenuator, VREF ladder, threshold DACs) at one corner."""

import numpy as np

TERMINATION_TARGET_OHM = 50.0

DECK = """\
* SUPPLIES
vd vdd 0 {vdd}
vq vddq 0 {vddq}

* CODE DRIVE
* One code for every block: bits 0 to 5 for the termination and the ladder, 0 to 6 for the error DAC.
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

* TERMINATION
* Its own vddq source, so the leg current is read alone.
vqt vddq_term 0 {vddq}
vpad_term pad_term 0 {0.75*vddq}
xterm pad_term vddq_term 0 0 code0 code1 code2 code3 code4 code5 termination

* ATTENUATOR
* Pad at 0.75 vddq from 25 ohm, through the pad cell, cal low.
vsrc src 0 {0.75*vddq}
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
xatt inner att_out vdd 0 0 attenuator
cw_att_load att_out 0 30f ; wire, est. (preamp input)

* LADDER AND THRESHOLDS
xladder vddq 0 code0 code1 code2 code3 code4 code5 vref vref_ladder
cw_vref_load vref 0 30f ; wire, est. (preamp input)
* The references follow the summing node's common mode, which stands here at 0.45 V.
vsum sum 0 0.45
xh1 vdd 0 code0 code1 code2 code3 code4 code5 0 h1p h1n sum sum thr_dac step=2.4m
xerr vdd 0 code0 code1 code2 code3 code4 code5 code6 errp errn sum sum thr_dac step=4m

.control
op
let ratio = v(att_out)/v(pad)
echo "attenuation = $&ratio"
let supply = v(vddq)
set first = $curplot
setplot new
set table = $curplot
let vq = {$first}.supply
let code = 0
while code < 128
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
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
  let level = b6 * vq
  alter vc6 dc = $&level
  op
  let ohm = (v(vddq_term) - v(pad_term))/(-i(vqt))
  let ref = v(vref)
  let h1 = v(h1p) - v(h1n)
  let err = v(errp) - v(errn)
  set point = $curplot
  setplot $table
  let ohm = {$point}.ohm
  let ref = {$point}.ref
  let h1 = {$point}.h1
  let err = {$point}.err
  if code < 64
    echo "ohm_$&code = $&ohm"
    echo "vref_$&code = $&ref"
    echo "h1_$&code = $&h1"
  end
  echo "err_$&code = $&err"
  destroy $point
  let code = code + 1
end
.endc
"""


def characterise(sim):
    """Front-end tables at the simulator's corner, from one deck of 128 operating points.

    Returns {
      "termination_ohm": 64 DC resistances (ohm), code 0..63, pad at 0.75 vddq, from the termination's own vddq current,
      "termination_code": the code nearest 50 ohm in that table,
      "vref_v": 64 voltages at the vref pin (V), code 0..63,
      "attenuation": DC ratio of the attenuator output to the pad (V/V), through pad_esd's series resistor, cal low,
                     so that vref_v / attenuation is the pad-referred VREF,
      "thr_step_v": {"h1": V per code of the step=2.4m instance, "err": V per code of the step=4m instance},
                    least-squares slopes of refp - refn over 64 and 128 codes,
      "thr_offset_v": {"h1": refp - refn at code 0 (V), "err": the same for the error instance} }"""
    values, _ = sim.run("frontend_tables", DECK)
    ohm = [values[f"ohm_{code}"] for code in range(64)]
    vref = [values[f"vref_{code}"] for code in range(64)]
    h1 = np.array([values[f"h1_{code}"] for code in range(64)])
    err = np.array([values[f"err_{code}"] for code in range(128)])
    return {
        "termination_ohm": ohm,
        "termination_code": int(np.argmin(np.abs(np.array(ohm) - TERMINATION_TARGET_OHM))),
        "vref_v": vref,
        "attenuation": values["attenuation"],
        "thr_step_v": {"h1": _slope(h1), "err": _slope(err)},
        "thr_offset_v": {"h1": float(h1[0]), "err": float(err[0])},
    }


def _slope(table):
    return float(np.polyfit(np.arange(len(table)), table, 1)[0])
