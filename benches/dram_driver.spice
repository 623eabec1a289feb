* Behavioural on purpose: it stands for the DRAM outside our IP, not for one of our cells.
.subckt dram_driver pad ctl vss

* EDGE SHAPING
* The conductance law makes the pad swing into an ideal 50 ohm linear in ctl_smooth, and the RC
* sets the pad edge to 50 ps 20-80 % (46 ps falling, 54 ps rising with the pad capacitance).
rsmooth ctl ctl_smooth 1k
csmooth ctl_smooth vss 29f

* PULL-DOWN
* 40 ohm at ctl = 1, open at ctl = 0
bpull pad vss i = v(pad, vss) * min(max(v(ctl_smooth, vss), 0), 1) / (90 - 50 * min(max(v(ctl_smooth, vss), 0), 1))
cpad pad vss 250f $ DRAM pad capacitance
.ends dram_driver
