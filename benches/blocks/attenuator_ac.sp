* attenuator_ac: ratio at DC and at 800 MHz, input capacitance and calibration mode, loaded by the real preamp
vd vdd 0 {vdd}
vq vddq 0 {vddq}
vcal cal_src 0 0
xrcal cal_src cal 0 sky130_fd_pr__res_high_po w=0.69 l=2

* BIAS
* The strobe output sinks into a diode like that of its own block.
xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias
xload_strobe ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* PAD SIDE
* Pad driven from 25 ohm (channel against the termination), through the pad cell; vin reads the attenuator current.
vsrc src 0 dc {0.75*vddq} ac 1
xrsrc src pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpad pad inner vddq 0 pad_esd
vin inner in 0
xatt in out vdd 0 cal attenuator

* SUMMING NODE
* VREF at code 35 (0.74 vddq pad-referred), the mission level.
xladder vddq 0 vddq vddq 0 0 0 vddq vref vref_ladder
* DAC idle with the decision held low, longest pole code.
xsum out vref outp outn 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd ib_pre ib_dac ib_pole sumnode
cw_outp outp 0 25f ; wire, est. (five slicers)
cw_outn outn 0 25f ; wire, est. (five slicers)

* STROBE LEGS
* Both legs from 25 ohm through the pad cell and the same attenuator into the strobe receiver, with a bias cell of
* their own so the DQ leg keeps its bias. vsti reads the dqs_t attenuator current.
vst st_src 0 dc {0.745*vddq} ac 1
vsc sc_src 0 dc {0.745*vddq}
xrst st_src st_pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xrsc sc_src sc_pad 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpadt st_pad st_inner vddq 0 pad_esd
xpadc sc_pad sc_inner vddq 0 pad_esd
vsti st_inner st_in 0
xattt st_in st_att vdd 0 0 attenuator
xattc sc_inner sc_att vdd 0 0 attenuator
xbias_strobe vdd 0 0 sb_pre sb_dac sb_pole sb_strobe bias
xsload_pre sb_pre sb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xsload_dac sb_dac sb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xsload_pole sb_pole sb_pole vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xrx st_att sc_att 0 0 0 0 0 0 0 0 0 0 0 0 0 0 k0 k180 vdd vddq 0 sb_strobe strobe_rx
cload0 k0 0 106f
cload180 k180 0 71f

.control
op
let ratio_dc = v(out)/v(in)
let ratio_pad_dc = v(out)/v(pad)
let supply = v(vddq)
echo "attenuator_ratio_dc = $&ratio_dc"
echo "attenuator_ratio_pad_dc = $&ratio_pad_dc"
let strobe_ratio_dc = v(st_att)/v(st_in)
echo "attenuator_strobe_ratio_dc = $&strobe_ratio_dc"
set vq_text = "$&supply"
let vq = $vq_text

* AC AT THE LOW, MIDDLE AND HIGH PAD LEVELS
* At the middle level also the share of the pad that reaches VREF through the preamp's gate capacitance.
let vq = $vq_text
let level = 0.49 * vq
alter vsrc dc = $&level
let level = 0.49 * vq
alter vst dc = $&level
let level = (1.49 - 0.49) * vq
alter vsc dc = $&level
ac dec 20 1meg 4g
let strobe_ratio = abs(v(st_att)/v(st_in))
let strobe_gain_db = 20*log10(strobe_ratio/strobe_ratio[0])
let strobe_cin = 1e15*imag(i(vsti)/v(st_in))/(2*pi*frequency)
meas ac strobe_flat_low find strobe_gain_db at=800meg
meas ac strobe_peak_low max strobe_gain_db from=1meg to=4g
meas ac strobe_dip_low min strobe_gain_db from=1meg to=800meg
meas ac strobe_cin_low find strobe_cin at=800meg
set strobe_flat_low_text = "$&strobe_flat_low"
set strobe_peak_low_text = "$&strobe_peak_low"
set strobe_dip_low_text = "$&strobe_dip_low"
set strobe_cin_low_text = "$&strobe_cin_low"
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
let level = 0.75 * vq
alter vst dc = $&level
let level = (1.49 - 0.75) * vq
alter vsc dc = $&level
ac dec 20 1meg 4g
let strobe_ratio = abs(v(st_att)/v(st_in))
let strobe_gain_db = 20*log10(strobe_ratio/strobe_ratio[0])
let strobe_cin = 1e15*imag(i(vsti)/v(st_in))/(2*pi*frequency)
meas ac strobe_flat_mid find strobe_gain_db at=800meg
meas ac strobe_peak_mid max strobe_gain_db from=1meg to=4g
meas ac strobe_dip_mid min strobe_gain_db from=1meg to=800meg
meas ac strobe_cin_mid find strobe_cin at=800meg
set strobe_flat_mid_text = "$&strobe_flat_mid"
set strobe_peak_mid_text = "$&strobe_peak_mid"
set strobe_dip_mid_text = "$&strobe_dip_mid"
set strobe_cin_mid_text = "$&strobe_cin_mid"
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
let level = 1.0 * vq
alter vst dc = $&level
let level = (1.49 - 1.0) * vq
alter vsc dc = $&level
ac dec 20 1meg 4g
let strobe_ratio = abs(v(st_att)/v(st_in))
let strobe_gain_db = 20*log10(strobe_ratio/strobe_ratio[0])
let strobe_cin = 1e15*imag(i(vsti)/v(st_in))/(2*pi*frequency)
meas ac strobe_flat_high find strobe_gain_db at=800meg
meas ac strobe_peak_high max strobe_gain_db from=1meg to=4g
meas ac strobe_dip_high min strobe_gain_db from=1meg to=800meg
meas ac strobe_cin_high find strobe_cin at=800meg
set strobe_flat_high_text = "$&strobe_flat_high"
set strobe_peak_high_text = "$&strobe_peak_high"
set strobe_dip_high_text = "$&strobe_dip_high"
set strobe_cin_high_text = "$&strobe_cin_high"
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
let strobe_flat_worst = max(max(abs($strobe_flat_low_text), abs($strobe_flat_mid_text)), abs($strobe_flat_high_text))
let strobe_peak_worst = max(max($strobe_peak_low_text, $strobe_peak_mid_text), $strobe_peak_high_text)
let strobe_dip_worst = min(min($strobe_dip_low_text, $strobe_dip_mid_text), $strobe_dip_high_text)
let strobe_cin_worst = max(max($strobe_cin_low_text, $strobe_cin_mid_text), $strobe_cin_high_text)
echo "attenuator_strobe_flatness_low_db = $strobe_flat_low_text"
echo "attenuator_strobe_flatness_mid_db = $strobe_flat_mid_text"
echo "attenuator_strobe_flatness_high_db = $strobe_flat_high_text"
echo "attenuator_strobe_flatness_worst_db = $&strobe_flat_worst"
echo "attenuator_strobe_peak_db = $&strobe_peak_worst"
echo "attenuator_strobe_dip_db = $&strobe_dip_worst"
echo "attenuator_strobe_cin_ff = $&strobe_cin_worst"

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
