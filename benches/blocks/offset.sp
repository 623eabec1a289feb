offset: trim search of the five slicers on the calibration path, with the offsets before and after it

* The summing node wires the three listed leaves, so it is included here.
.include "cells/sumnode.spice"
.include "benches/dram_driver.spice"

* MISSION CODES
* VREF code 26 is the model's choice at tt_025C_1v80. The pole code does not matter with the DAC idle.
.param vref_code=26
.param stim_cm={0.27*vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhi hi 0 {vdd}

* DQ FRONT END IN CALIBRATION
* The DRAM's pull-down is off (continuous all-ones read) and the termination is off, so the pad settles
* at attenuated VREF through the attenuator's series leg and no DC current flows in the preamp's short.
vctl ctl 0 0
xdrv dq ctl vss dram_driver
xpad dq dq_in vddq vss pad_esd
xterm dq vddq vss hi vss vss vss vss vss vss termination
xatt dq_in dq_att vdd vss hi attenuator
vvr0 vr0 0 {vddq*(vref_code-2*floor(vref_code/2))}
vvr1 vr1 0 {vddq*(floor(vref_code/2)-2*floor(vref_code/4))}
vvr2 vr2 0 {vddq*(floor(vref_code/4)-2*floor(vref_code/8))}
vvr3 vr3 0 {vddq*(floor(vref_code/8)-2*floor(vref_code/16))}
vvr4 vr4 0 {vddq*(floor(vref_code/16)-2*floor(vref_code/32))}
vvr5 vr5 0 {vddq*(floor(vref_code/32)-2*floor(vref_code/64))}
xvref vddq vss vr0 vr1 vr2 vr3 vr4 vr5 vref vref_ladder
cw_vref vref vss 30f ; wire, est.

* BIAS
* The strobe receiver's mirror input stands on ib_strobe.
xbias vdd vss vss ib_pre ib_dac ib_pole ib_strobe bias
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* SUMMING NODE
* cal high shorts the preamp inputs, amplitude code 0 and a static decision leave the DAC idle.
xsum dq_att vref sum_p sum_n vss hi vdd vss hi vss vss vss vss vss vss vss vss vss hi ib_pre ib_dac ib_pole sumnode
cw_sum_p sum_p vss 25f ; wire, est. five slicers in a row
cw_sum_n sum_n vss 25f ; wire, est.

* THRESHOLDS AT ZERO
xthr_h1 vdd vss vss vss vss vss vss vss vss h1p h1n sum_p sum_n thr_dac step=2.4m
xthr_err vdd vss vss vss vss vss vss vss vss errp errn sum_p sum_n thr_dac step=4m

* THRESHOLD DRIVE
* Two 10 kohm kit resistors drive a differential current into the summing node. sweep_dc is zero during the
* search, and the control steps it for the gain reading, the staircase and the fallback search.
vsweep_dc sweep_dc 0 0
bstp stp 0 v = {stim_cm} + v(sweep_dc)/2
bstn stn 0 v = {stim_cm} - v(sweep_dc)/2
xrstp stp sum_p vss sky130_fd_pr__res_high_po w=1.41 l=42
xrstn stn sum_n vss sky130_fd_pr__res_high_po w=1.41 l=42

* CLOCKS
* 800 MHz, clk180 half a period after clk0, each through two kit inverters sized for its slicers and wire.
vck0 ck0 0 pulse(0 {vdd} 50p 40p 40p 585p 1.25n)
vck1 ck1 0 pulse(0 {vdd} 675p 40p 40p 585p 1.25n)
xck0a ck0a ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck0b ck0a ck0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck0c clk0 ck0a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck0d clk0 ck0a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1a ck1a ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1b ck1a ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1c clk180 ck1a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck1d clk180 ck1a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clk0 clk0 vss 30f ; wire, est.
cw_clk180 clk180 vss 25f ; wire, est.

* TRIM BITS
* One DC source a bit, LSB first, stepped by the search below.
vt0_ep tep0 0 0
vt1_ep tep1 0 0
vt2_ep tep2 0 0
vt3_ep tep3 0 0
vt4_ep tep4 0 0
vt5_ep tep5 0 {vdd}
vt0_em tem0 0 0
vt1_em tem1 0 0
vt2_em tem2 0 0
vt3_em tem3 0 0
vt4_em tem4 0 0
vt5_em tem5 0 {vdd}
vt0_op top0 0 0
vt1_op top1 0 0
vt2_op top2 0 0
vt3_op top3 0 0
vt4_op top4 0 0
vt5_op top5 0 {vdd}
vt0_om tom0 0 0
vt1_om tom1 0 0
vt2_om tom2 0 0
vt3_om tom3 0 0
vt4_om tom4 0 0
vt5_om tom5 0 {vdd}
vt0_err tx0 0 0
vt1_err tx1 0 0
vt2_err tx2 0 0
vt3_err tx3 0 0
vt4_err tx4 0 0
vt5_err tx5 0 {vdd}

* SLICERS
* As in the lane: swapped references give the -h1 branch.
xs_ep sum_p sum_n h1p h1n clk0 ep ep_b vdd vss tep0 tep1 tep2 tep3 tep4 tep5 slicer
xs_em sum_p sum_n h1n h1p clk0 em em_b vdd vss tem0 tem1 tem2 tem3 tem4 tem5 slicer
xs_op sum_p sum_n h1p h1n clk180 op op_b vdd vss top0 top1 top2 top3 top4 top5 slicer
xs_om sum_p sum_n h1n h1p clk180 om om_b vdd vss tom0 tom1 tom2 tom3 tom4 tom5 slicer
xs_err sum_p sum_n errp errn clk0 err err_b vdd vss tx0 tx1 tx2 tx3 tx4 tx5 slicer
cl_ep ep vss 5f ; dfe_select input, est.
cl_ep_b ep_b vss 5f
cl_em em vss 5f
cl_em_b em_b vss 5f
cl_op op vss 5f
cl_op_b op_b vss 5f
cl_om om vss 5f
cl_om_b om_b vss 5f
cl_err err vss 5f
cl_err_b err_b vss 5f

* The operating point of the bias loop needs gmin stepping, and direct iteration never converges there.
* Without a shunt on every node, gmin stepping failed at ff_n40C_1v89 and ss_n40C_1v71, and on the way a
* resistor's voltage coefficient overflowed. 1 Tohm is six decades above the highest resistance in the bench.
* Bypass skips the evaluation of devices whose terminals did not move, which is most of the summing node
* while it sits in calibration.
.options klu noopiter noinit rshunt=1e12 bypass=1

.control
set noaskquit
set kept = ( ep ep_b em em_b op op_b om om_b err err_b sum_p sum_n )
save $kept
let vddv = @vsup[dc]

* TIMING
* clk0 rises at the source at 50 ps + n 1.25 ns and clk180 625 ps later. Decisions are read 0.8 ns after
* their edge. The drive steps 0.95 ns after a clk0 edge, between the clk180 sample and the next clk0 sample.
let period = 1.25e-9
let edge0 = 50e-12
let half = 625e-12
let late = 0.8e-9
let shift = 0.95e-9
let search_stop = 1.5e-9
let run_stop = 100e-9
let gain_drive = 0.2
let nominal_gain = 0.033
let level_mv = 0.5
let stair_units = vector(7)*2 - 6
let stair_first = 0
let stair_last = 6
let fallback_mv = 32
let lag = vector(5)*0
let lag[2] = half
let lag[3] = half

let code = vector(5)*0
let tried = vector(5)*0 + 32
let zero_input = vector(2)*0
let gain = vector(2)*0
let drives = vector(7)*0
let fallback = vector(10)*0
let bracketed = vector(5)*0
let bounds = vector(2)*0

* SEARCH
* Successive approximation from the MSB as the logic runs it, one decision a step, each step from a fresh
* operating point so that the trim ladders are settled at the first edge. A bit is cleared where the
* decision is outp = 1, since a higher code pushes the decision towards outp = 1. The code tried in the last
* step is kept. With one decision a step every share of ones is 0 or 1, so the logic's seventh step, which
* compares the share of the last code with its neighbour's, always ties and is left out. The last step's
* transient runs on into the staircase below.
let step = 0
while step lt 6
  let k = 0
  foreach s ep em op om err
    let c = tried[k]
    alter vt0_$s dc = vddv*(c - 2*floor(c/2))
    alter vt1_$s dc = vddv*(floor(c/2) - 2*floor(c/4))
    alter vt2_$s dc = vddv*(floor(c/4) - 2*floor(c/8))
    alter vt3_$s dc = vddv*(floor(c/8) - 2*floor(c/16))
    alter vt4_$s dc = vddv*(floor(c/16) - 2*floor(c/32))
    alter vt5_$s dc = vddv*(floor(c/32) - 2*floor(c/64))
    let k = k + 1
  end
  if step lt 5
    tran 5p $&search_stop 0 20p
  else
    let stop_at = edge0 + shift
    stop when time > $&stop_at
    tran 5p $&run_stop 0 20p
    let zero_input[0] = v(sum_p)[0] - v(sum_n)[0]
  end
  let k = 0
  foreach s ep em op om err
    let c = tried[k]
    echo search{$&step}_{$s}_code = $&c
    if step lt 5
      let at = mean(time lt (edge0 + lag[k] + late))*length(time)
      let d = v($s)[$&at] gt v({$s}_b)[$&at]
      echo search{$&step}_{$s}_votes = $&d
      if d eq 0
        let code[k] = tried[k]
      end
      let tried[k] = code[k] + 2^(4 - step)
    end
    let k = k + 1
  end
  if step lt 5
    destroy all
  end
  let step = step + 1
end

* THRESHOLD STAIRCASE
* The trims stay at the last codes tried, and the clock runs on. The slicer-input differential x steps
* through the levels below, one a clock period, and every slicer decides once at each. The drive for a level
* assumes a nominal share of the drive at the slicer input, and the levels are printed with the share
* measured at the end. A slicer is bracketed (3) when it decides 0 at the lowest level (1) and 1 at the
* highest (2).
let n = stair_first
while n le stair_last
  let drives[n] = level_mv*stair_units[n]*1e-3/nominal_gain
  let drive = drives[n]
  alter vsweep_dc dc = $&drive
  let stop_at = edge0 + (n + 1)*period + shift
  if n eq stair_last
    let stop_at = edge0 + (n + 1)*period + half + late + 25e-12
  end
  delete all
  save $kept
  stop when time > $&stop_at
  resume
  let n = n + 1
end

* FINAL CODES
let k = 0
foreach s ep em op om err
  let at = mean(time lt (edge0 + lag[k] + late))*length(time)
  let d = v($s)[$&at] gt v({$s}_b)[$&at]
  let c = tried[k]
  echo search5_{$s}_votes = $&d
  echo final_{$s}_code = $&c
  let k = k + 1
end

* STAIRCASE DECISIONS
let n = stair_first
while n le stair_last
  let k = 0
  foreach s ep em op om err
    let at = mean(time lt (edge0 + (n + 1)*period + lag[k] + late))*length(time)
    let d = v($s)[$&at] gt v({$s}_b)[$&at]
    echo sweep{$&n}_{$s} = $&d
    if (n eq stair_first) & (d eq 0)
      let bracketed[k] = bracketed[k] + 1
    end
    if (n eq stair_last) & (d eq 1)
      let bracketed[k] = bracketed[k] + 2
    end
    let k = k + 1
  end
  let n = n + 1
end

* FALLBACK
* A slicer that the staircase does not bracket gets a binary search of x on the running clock, one decision
* a period, over 32 mV beyond the staircase on the side where it decided alike (0.5 mV in six steps). The
* drive steps 0.95 ns after the slicer's own clock edge.
let slot = stair_last + 2
let now = edge0 + (stair_last + 1)*period + half + late + 25e-12
let k = 0
foreach s ep em op om err
  if bracketed[k] lt 3
    let bounds[0] = -fallback_mv
    let bounds[1] = fallback_mv
    if bracketed[k] eq 1
      let bounds[0] = level_mv*stair_units[stair_last]
      let bounds[1] = bounds[0] + fallback_mv
    end
    if bracketed[k] eq 2
      let bounds[1] = level_mv*stair_units[stair_first]
      let bounds[0] = bounds[1] - fallback_mv
    end
    let stop_at = edge0 + slot*period + shift + lag[k]
    if stop_at le now
      let slot = slot + 1
      let stop_at = stop_at + period
    end
    delete all
    save $kept
    stop when time > $&stop_at
    resume
    let m = 0
    while m lt 6
      let middle = (bounds[0] + bounds[1])/2
      let drive = middle*1e-3/nominal_gain
      alter vsweep_dc dc = $&drive
      let read_at = edge0 + (slot + 1)*period + lag[k] + late
      let slot = slot + 1
      let now = edge0 + slot*period + shift + lag[k]
      delete all
      save $kept
      stop when time > $&now
      resume
      let at = mean(time lt read_at)*length(time)
      let d = v($s)[$&at] gt v({$s}_b)[$&at]
      if d eq 1
        let bounds[1] = middle
      else
        let bounds[0] = middle
      end
      let m = m + 1
    end
    let fallback[2*k] = bounds[0]
    let fallback[2*k + 1] = bounds[1]
  end
  let k = k + 1
end

* SWEEP GAIN
* An operating point with a DC drive, against the transient's own at zero drive, gives the share of the
* drive that reaches the slicer input. The slicers draw no DC input current in reset, so that share also
* holds at the sampling edges. The trims do not load the summing node.
delete all
alter vsweep_dc dc = $&gain_drive
op
let gain[0] = (v(sum_p) - v(sum_n) - zero_input[0])/gain_drive
let sweep_gain = gain[0]
echo sweep_gain = $&sweep_gain
let scale = gain[0]/nominal_gain
let n = stair_first
while n le stair_last
  let level = drives[n]*gain[0]*1e3
  echo sweep{$&n}_mv = $&level
  let n = n + 1
end
let k = 0
foreach s ep em op om err
  if bracketed[k] lt 3
    let low = fallback[2*k]*scale
    let high = fallback[2*k + 1]*scale
    echo fallback_{$s}_low_mv = $&low
    echo fallback_{$s}_high_mv = $&high
  end
  let k = k + 1
end
.endc
.end
