strobe_rx delay, duty cycle, clock edges and supply current at four code sets, through the lane's front end and into its clock loads

* STIMULUS
* Both strobe pads at POD levels from 25 ohm (the channel against the termination), 80 ps edges,
* dqs_t crossing dqs_c upwards at 40 ps + k x 1.25 ns.
vst st 0 pulse({0.49*vddq} {vddq} 0 80p 80p 545p 1250p)
vsc sc 0 pulse({vddq} {0.49*vddq} 0 80p 80p 545p 1250p)
vload vload 0 {vdd}
vloadq vloadq 0 {vddq}

* ONE RECEIVER
* The receiver alone sits on vdd and vddq, so their currents are its own, clock buffers and pin loads included.
* clk0 drives dfe_select, clkdiv and three slicer clock pins, clk180 dfe_select and two pins; a pin is taken at
* the 15 fF of the faster slicer.
.subckt strobe_copy st sc vdd vddq vload vloadq c0 c1 c2 c3 e0 e1 e2 e3 e4 o0 o1 o2 o3 o4 k0 k180
xrst st pt 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xrsc sc pc 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xpadt pt it vloadq 0 pad_esd
xpadc pc ic vloadq 0 pad_esd
xattt it t vload 0 0 attenuator
xattc ic c vload 0 0 attenuator
xbias vload 0 0 ib_pre ib_dac ib_pole ib bias
xload_pre ib_pre ib_pre vload vload sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xload_dac ib_dac ib_dac vload vload sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xload_pole ib_pole ib_pole vload vload sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87
xrx t c c0 c1 c2 c3 e0 e1 e2 e3 e4 o0 o1 o2 o3 o4 k0 k180 vdd vddq 0 ib strobe_rx
xsel vload 0 k0 k180 0 0 0 0 0 0 0 0 0 d_even d_odd d_full d_full_b err_r dfe_select
xdiv k0 k180 clk400 clk200 vload 0 clkdiv
cpin_k0 k0 0 45f
cpin_k180 k180 0 30f
cw_k0 k0 0 30f $ wire, est.
cw_k180 k180 0 25f $ wire, est.
.ends strobe_copy

* CODE SETS
vdd0 vdd0 0 {vdd}
vddq0 vddq0 0 {vddq}
xcopy0 st sc vdd0 vddq0 vload vloadq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 k0_0 k180_0 strobe_copy
vdd1 vdd1 0 {vdd}
vddq1 vddq1 0 {vddq}
xcopy1 st sc vdd1 vddq1 vload vloadq vload vload vload vload 0 0 0 0 0 0 0 0 0 0 k0_1 k180_1 strobe_copy
vdd2 vdd2 0 {vdd}
vddq2 vddq2 0 {vddq}
xcopy2 st sc vdd2 vddq2 vload vloadq 0 0 0 0 vload vload vload vload vload vload vload vload vload vload k0_2 k180_2 strobe_copy
vdd3 vdd3 0 {vdd}
vddq3 vddq3 0 {vddq}
xcopy3 st sc vdd3 vddq3 vload vloadq 0 0 0 vload 0 0 0 0 vload 0 0 0 0 vload k0_3 k180_3 strobe_copy

.options itl1=1000
.save v(vload) v(xcopy0.pt) v(xcopy0.pc) v(k0_0) v(k180_0) v(k0_1) v(k180_1) v(k0_2) v(k180_2) v(k0_3) v(k180_3)
+ v(xcopy0.xrx.tap0) v(xcopy1.xrx.tap4) v(xcopy1.xrx.tap8) v(xcopy1.xrx.tap12) v(xcopy1.xrx.tap15)
+ v(xcopy3.xrx.tap4) v(xcopy3.xrx.tap8) v(xcopy0.xrx.sel) v(xcopy1.xrx.sel) v(xcopy2.xrx.sel) v(xcopy3.xrx.sel)
+ v(xcopy1.xrx.tap0) v(xcopy2.xrx.tap0) v(xcopy3.xrx.tap0)
+ i(vdd0) i(vddq0) i(vdd1) i(vddq1) i(vdd2) i(vddq2) i(vdd3) i(vddq3)

.control
* The pads cross at about 12.54 ns, after the input's self-bias has settled.
tran 10p 17.6n 11n
let half = mean(v(vload))/2
let low = mean(v(vload))/10
let high = mean(v(vload))*0.9
let ui = 625e-12
let period = 1250e-12
meas tran tin when v(xcopy0.pt)=v(xcopy0.pc) rise=1 td=12.45n
let tend = tin + period

* COARSE 0, FINE 0
let from = tin
meas tran t0 when v(xcopy0.xrx.tap0)=$&half rise=1 td=$&from
let from = t0
meas tran tsel when v(xcopy0.xrx.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_0)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_0)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_0)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_0)=$&half fall=1 td=$&from
let from = tclk0 - 300p
meas tran rise0 trig v(k0_0) val=$&low rise=1 td=$&from targ v(k0_0) val=$&high rise=1 td=$&from
let from = tfall0 - 300p
meas tran fall0 trig v(k0_0) val=$&high fall=1 td=$&from targ v(k0_0) val=$&low fall=1 td=$&from
let from = tclk180 - 300p
meas tran rise180 trig v(k180_0) val=$&low rise=1 td=$&from targ v(k180_0) val=$&high rise=1 td=$&from
let from = tfall180 - 300p
meas tran fall180 trig v(k180_0) val=$&high fall=1 td=$&from targ v(k180_0) val=$&low fall=1 td=$&from
meas tran charge integ i(vdd0) from=$&tin to=$&tend
meas tran chargeq integ i(vddq0) from=$&tin to=$&tend
let delay = (tclk0 - tin)*1e12
let skew = (tclk180 - tclk0 - ui)*1e12
let duty0 = (tfall0 - tclk0)/period
let duty180 = (tfall180 - tclk180)/period
let supply = -(charge + chargeq)/period*1e3
let edge_rise0 = rise0*1e12
let edge_fall0 = fall0*1e12
let edge_rise180 = rise180*1e12
let edge_fall180 = fall180*1e12
echo "clk0_delay_c0_f0_ps = $&delay"
echo "clk180_skew_c0_f0_ps = $&skew"
echo "duty0_c0_f0 = $&duty0"
echo "duty180_c0_f0 = $&duty180"
echo "supply_c0_f0_ma = $&supply"
echo "clk0_rise_c0_f0_ps = $&edge_rise0"
echo "clk0_fall_c0_f0_ps = $&edge_fall0"
echo "clk180_rise_c0_f0_ps = $&edge_rise180"
echo "clk180_fall_c0_f0_ps = $&edge_fall180"

* COARSE 15, FINE 0
let from = tin
meas tran t0 when v(xcopy1.xrx.tap0)=$&half rise=1 td=$&from
let from = t0
meas tran t4 when v(xcopy1.xrx.tap4)=$&half rise=1 td=$&from
let from = t4
meas tran t8 when v(xcopy1.xrx.tap8)=$&half rise=1 td=$&from
let from = t8
meas tran t12 when v(xcopy1.xrx.tap12)=$&half rise=1 td=$&from
let from = t12
meas tran t15 when v(xcopy1.xrx.tap15)=$&half rise=1 td=$&from
let from = t15
meas tran tsel when v(xcopy1.xrx.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_1)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_1)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_1)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_1)=$&half fall=1 td=$&from
meas tran charge integ i(vdd1) from=$&tin to=$&tend
meas tran chargeq integ i(vddq1) from=$&tin to=$&tend
let delay = (tclk0 - tin)*1e12
let skew = (tclk180 - tclk0 - ui)*1e12
let duty0 = (tfall0 - tclk0)/period
let duty180 = (tfall180 - tclk180)/period
let supply = -(charge + chargeq)/period*1e3
echo "clk0_delay_c15_f0_ps = $&delay"
echo "clk180_skew_c15_f0_ps = $&skew"
echo "duty0_c15_f0 = $&duty0"
echo "duty180_c15_f0 = $&duty180"
echo "supply_c15_f0_ma = $&supply"

* COARSE 0, FINE 31
let from = tin
meas tran t0 when v(xcopy2.xrx.tap0)=$&half rise=1 td=$&from
let from = t0
meas tran tsel when v(xcopy2.xrx.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_2)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_2)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_2)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_2)=$&half fall=1 td=$&from
let from = tclk0 - 300p
meas tran rise0 trig v(k0_2) val=$&low rise=1 td=$&from targ v(k0_2) val=$&high rise=1 td=$&from
let from = tfall0 - 300p
meas tran fall0 trig v(k0_2) val=$&high fall=1 td=$&from targ v(k0_2) val=$&low fall=1 td=$&from
meas tran charge integ i(vdd2) from=$&tin to=$&tend
meas tran chargeq integ i(vddq2) from=$&tin to=$&tend
let delay = (tclk0 - tin)*1e12
let skew = (tclk180 - tclk0 - ui)*1e12
let duty0 = (tfall0 - tclk0)/period
let duty180 = (tfall180 - tclk180)/period
let supply = -(charge + chargeq)/period*1e3
let edge_rise0 = rise0*1e12
let edge_fall0 = fall0*1e12
echo "clk0_delay_c0_f31_ps = $&delay"
echo "clk180_skew_c0_f31_ps = $&skew"
echo "duty0_c0_f31 = $&duty0"
echo "duty180_c0_f31 = $&duty180"
echo "supply_c0_f31_ma = $&supply"
echo "clk0_rise_c0_f31_ps = $&edge_rise0"
echo "clk0_fall_c0_f31_ps = $&edge_fall0"

* COARSE 8, FINE 16
let from = tin
meas tran t0 when v(xcopy3.xrx.tap0)=$&half rise=1 td=$&from
let from = t0
meas tran t4 when v(xcopy3.xrx.tap4)=$&half rise=1 td=$&from
let from = t4
meas tran t8 when v(xcopy3.xrx.tap8)=$&half rise=1 td=$&from
let from = t8
meas tran tsel when v(xcopy3.xrx.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_3)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_3)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_3)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_3)=$&half fall=1 td=$&from
meas tran charge integ i(vdd3) from=$&tin to=$&tend
meas tran chargeq integ i(vddq3) from=$&tin to=$&tend
let delay = (tclk0 - tin)*1e12
let skew = (tclk180 - tclk0 - ui)*1e12
let duty0 = (tfall0 - tclk0)/period
let duty180 = (tfall180 - tclk180)/period
let supply = -(charge + chargeq)/period*1e3
echo "clk0_delay_c8_f16_ps = $&delay"
echo "clk180_skew_c8_f16_ps = $&skew"
echo "duty0_c8_f16 = $&duty0"
echo "duty180_c8_f16 = $&duty180"
echo "supply_c8_f16_ma = $&supply"
.endc
.end
