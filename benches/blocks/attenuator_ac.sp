* attenuator_ac: ratio at DC and at 800 MHz, input capacitance and calibration mode, loaded by the real preamp
vd vdd 0 {vdd}
vq vddq 0 {vddq}
vcal cal_src 0 0
xrcal cal_src cal 0 sky130_fd_pr__res_high_po w=0.69 l=2

* BIAS
* Unused outputs sink into diodes like those of their own blocks.
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xload_pole ib_pole ib_pole vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* PAD SIDE
* Pad driven from 25 ohm (channel against the termination), through the pad cell; vin reads the attenuator current.
vsrc src 0 dc {0.75*vddq} ac 1
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
vin inner in 0
xatt in out vdd 0 cal attenuator

* PREAMP
* VREF at code 35 (0.74 vddq pad-referred), the mission level.
xladder vddq 0 vddq vddq 0 0 0 vddq vref vref_ladder
xpre out vref outp outn vdd 0 ib_pre 0 preamp
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

.control
op
let ratio_dc = v(out)/v(in)
let ratio_pad_dc = v(out)/v(pad)
let supply = v(vddq)
echo "attenuator_ratio_dc = $&ratio_dc"
echo "attenuator_ratio_pad_dc = $&ratio_pad_dc"
set vq_text = "$&supply"
let vq = $vq_text

* AC AT THE LOW, MIDDLE AND HIGH PAD LEVELS
* At the middle level also the share of the pad that reaches VREF through the preamp's gate capacitance.
let vq = $vq_text
let level = 0.49 * vq
alter vsrc dc = $&level
ac dec 20 1meg 4g
let ratio = abs(v(out)/v(in))
let gain_db = 20*log10(ratio/ratio[0])
let cin = 1e15*imag(i(vin)/v(in))/(2*pi*frequency)
meas ac flat_low find gain_db at=800meg
meas ac peak_low max gain_db from=1meg to=4g
meas ac dip_low min gain_db from=1meg to=800meg
meas ac cin_low find cin at=800meg
meas ac ratio_low find ratio at=800meg
set flat_low_text = "$&flat_low"
set peak_low_text = "$&peak_low"
set dip_low_text = "$&dip_low"
set cin_low_text = "$&cin_low"
set ratio_low_text = "$&ratio_low"

let vq = $vq_text
let level = 0.75 * vq
alter vsrc dc = $&level
ac dec 20 1meg 4g
let ratio = abs(v(out)/v(in))
let gain_db = 20*log10(ratio/ratio[0])
let cin = 1e15*imag(i(vin)/v(in))/(2*pi*frequency)
meas ac flat_mid find gain_db at=800meg
meas ac peak_mid max gain_db from=1meg to=4g
meas ac dip_mid min gain_db from=1meg to=800meg
meas ac cin_mid find cin at=800meg
meas ac ratio_mid find ratio at=800meg
set flat_mid_text = "$&flat_mid"
set peak_mid_text = "$&peak_mid"
set dip_mid_text = "$&dip_mid"
set cin_mid_text = "$&cin_mid"
set ratio_mid_text = "$&ratio_mid"
let coupling = 100*abs(v(vref)/v(pad))
meas ac coupling_pct max coupling from=1meg to=4g
set coupling_text = "$&coupling_pct"

let vq = $vq_text
let level = 1.0 * vq
alter vsrc dc = $&level
ac dec 20 1meg 4g
let ratio = abs(v(out)/v(in))
let gain_db = 20*log10(ratio/ratio[0])
let cin = 1e15*imag(i(vin)/v(in))/(2*pi*frequency)
meas ac flat_high find gain_db at=800meg
meas ac peak_high max gain_db from=1meg to=4g
meas ac dip_high min gain_db from=1meg to=800meg
meas ac cin_high find cin at=800meg
meas ac ratio_high find ratio at=800meg
set flat_high_text = "$&flat_high"
set peak_high_text = "$&peak_high"
set dip_high_text = "$&dip_high"
set cin_high_text = "$&cin_high"
set ratio_high_text = "$&ratio_high"

let flat_worst = max(max(abs($flat_low_text), abs($flat_mid_text)), abs($flat_high_text))
let peak_worst = max(max($peak_low_text, $peak_mid_text), $peak_high_text)
let dip_worst = min(min($dip_low_text, $dip_mid_text), $dip_high_text)
let cin_worst = max(max($cin_low_text, $cin_mid_text), $cin_high_text)
echo "attenuator_ratio_800m = $ratio_mid_text"
echo "attenuator_flatness_low_db = $flat_low_text"
echo "attenuator_flatness_mid_db = $flat_mid_text"
echo "attenuator_flatness_high_db = $flat_high_text"
echo "attenuator_flatness_worst_db = $&flat_worst"
echo "attenuator_peak_db = $&peak_worst"
echo "attenuator_dip_db = $&dip_worst"
echo "attenuator_cin_ff = $&cin_worst"
echo "attenuator_vref_coupling_pct = $coupling_text"

* CALIBRATION
let vq = $vq_text
let level = 0.75 * vq
alter vsrc dc = $&level
alter vcal dc = $vq_text
op
let ratio_cal = v(out)/v(in)
echo "attenuator_ratio_cal = $&ratio_cal"
.endc
.end
