* pad_esd_cap: capacitance of pad and ESD at the low and high pad levels, 800 MHz
vq vddq 0 {vddq}
vlow low 0 dc {0.49*vddq} ac 1
vhigh high 0 dc {vddq} ac 1
xlow low inner_low vddq 0 pad_esd
xhigh high inner_high vddq 0 pad_esd

.control
ac lin 1 800meg 800meg
let cap_low = -1e15*imag(i(vlow))/(2*pi*800e6)
let cap_high = -1e15*imag(i(vhigh))/(2*pi*800e6)
let cap = max(cap_low, cap_high)
echo "pad_esd_cap_low_ff = $&cap_low"
echo "pad_esd_cap_high_ff = $&cap_high"
echo "pad_esd_cap_ff = $&cap"
.endc
.end
