strobe_rx delay and duty cycle at four code sets, attenuated strobe legs through 1.5 kohm

* STIMULUS
* Attenuated POD levels (0.147 to 0.3 VDDQ), 800 MHz, 80 ps edges, rising dqs_t crossings every 1.25 ns from t = 0
vst st 0 pwl(0.0p {0.2235*vddq} 40.0p {0.3*vddq} 585.0p {0.3*vddq} 665.0p {0.147*vddq} 1210.0p {0.147*vddq} 1290.0p {0.3*vddq} 1835.0p {0.3*vddq} 1915.0p {0.147*vddq} 2460.0p {0.147*vddq} 2540.0p {0.3*vddq} 3085.0p {0.3*vddq} 3165.0p {0.147*vddq} 3710.0p {0.147*vddq} 3790.0p {0.3*vddq} 4335.0p {0.3*vddq} 4415.0p {0.147*vddq} 4960.0p {0.147*vddq} 5040.0p {0.3*vddq} 5585.0p {0.3*vddq} 5665.0p {0.147*vddq} 6210.0p {0.147*vddq} 6290.0p {0.3*vddq} 6835.0p {0.3*vddq} 6915.0p {0.147*vddq} 7460.0p {0.147*vddq} 7540.0p {0.3*vddq})
vsc sc 0 pwl(0.0p {0.2235*vddq} 40.0p {0.147*vddq} 585.0p {0.147*vddq} 665.0p {0.3*vddq} 1210.0p {0.3*vddq} 1290.0p {0.147*vddq} 1835.0p {0.147*vddq} 1915.0p {0.3*vddq} 2460.0p {0.3*vddq} 2540.0p {0.147*vddq} 3085.0p {0.147*vddq} 3165.0p {0.3*vddq} 3710.0p {0.3*vddq} 3790.0p {0.147*vddq} 4335.0p {0.147*vddq} 4415.0p {0.3*vddq} 4960.0p {0.3*vddq} 5040.0p {0.147*vddq} 5585.0p {0.147*vddq} 5665.0p {0.3*vddq} 6210.0p {0.3*vddq} 6290.0p {0.147*vddq} 6835.0p {0.147*vddq} 6915.0p {0.3*vddq} 7460.0p {0.3*vddq} 7540.0p {0.147*vddq})

* COPY 0: COARSE 0, FINE_EVEN 0, FINE_ODD 0
vdd0 vdd0 0 {vdd}
vddq0 vddq0 0 {vddq}
xrt0 st t0 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xrc0 sc c0 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xdut0 t0 c0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 k0_0 k180_0 vdd0 vddq0 0 ib0 strobe_rx
ib0 ib0 0 20u
cw_k0_0 k0_0 0 50f
cw_k180_0 k180_0 0 30f

* COPY 1: COARSE 15, FINE_EVEN 0, FINE_ODD 0
vdd1 vdd1 0 {vdd}
vddq1 vddq1 0 {vddq}
xrt1 st t1 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xrc1 sc c1 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xdut1 t1 c1 vdd1 vdd1 vdd1 vdd1 0 0 0 0 0 0 0 0 0 0 k0_1 k180_1 vdd1 vddq1 0 ib1 strobe_rx
ib1 ib1 0 20u
cw_k0_1 k0_1 0 50f
cw_k180_1 k180_1 0 30f

* COPY 2: COARSE 0, FINE_EVEN 31, FINE_ODD 31
vdd2 vdd2 0 {vdd}
vddq2 vddq2 0 {vddq}
xrt2 st t2 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xrc2 sc c2 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xdut2 t2 c2 0 0 0 0 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 k0_2 k180_2 vdd2 vddq2 0 ib2 strobe_rx
ib2 ib2 0 20u
cw_k0_2 k0_2 0 50f
cw_k180_2 k180_2 0 30f

* COPY 3: COARSE 8, FINE_EVEN 16, FINE_ODD 16
vdd3 vdd3 0 {vdd}
vddq3 vddq3 0 {vddq}
xrt3 st t3 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xrc3 sc c3 0 sky130_fd_pr__res_high_po w=0.69 l=2.07
xdut3 t3 c3 0 0 0 vdd3 0 0 0 0 vdd3 0 0 0 0 vdd3 k0_3 k180_3 vdd3 vddq3 0 ib3 strobe_rx
ib3 ib3 0 20u
cw_k0_3 k0_3 0 50f
cw_k180_3 k180_3 0 30f

.options itl1=1000

.control
tran 10p 6.70n
let half = mean(v(vdd0))/2
let ui = 625e-12
let period = 1250e-12

* COPY 0
meas tran tin when v(t0)=v(c0) rise=1 td=2.40n
let tend = tin + period
let from = tin
meas tran tap0 when v(xdut0.tap0)=$&half rise=1 td=$&from
let from = tap0
meas tran tsel when v(xdut0.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_0)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_0)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_0)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_0)=$&half fall=1 td=$&from
meas tran charge0 integ i(vdd0) from=$&tin to=$&tend
meas tran chargeq0 integ i(vddq0) from=$&tin to=$&tend
let clk0_delay_c0_f0 = (tclk0 - tin)*1e12
let clk180_delay_c0_f0 = (tclk180 - tin)*1e12
let duty0_c0_f0 = (tfall0 - tclk0)/period
let duty180_c0_f0 = (tfall180 - tclk180)/period
let supply_c0_f0 = -(charge0 + chargeq0)/period*1e3
echo "clk0_delay_c0_f0_ps = $&clk0_delay_c0_f0"
echo "clk180_delay_c0_f0_ps = $&clk180_delay_c0_f0"
echo "duty0_c0_f0 = $&duty0_c0_f0"
echo "duty180_c0_f0 = $&duty180_c0_f0"
echo "supply_c0_f0_ma = $&supply_c0_f0"

* COPY 1
meas tran tin when v(t1)=v(c1) rise=1 td=2.40n
let tend = tin + period
let from = tin
meas tran tap0 when v(xdut1.tap0)=$&half rise=1 td=$&from
let from = tap0
meas tran tap4 when v(xdut1.tap4)=$&half rise=1 td=$&from
let from = tap4
meas tran tap8 when v(xdut1.tap8)=$&half rise=1 td=$&from
let from = tap8
meas tran tap12 when v(xdut1.tap12)=$&half rise=1 td=$&from
let from = tap12
meas tran tap15 when v(xdut1.tap15)=$&half rise=1 td=$&from
let from = tap15
meas tran tsel when v(xdut1.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_1)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_1)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_1)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_1)=$&half fall=1 td=$&from
meas tran charge1 integ i(vdd1) from=$&tin to=$&tend
meas tran chargeq1 integ i(vddq1) from=$&tin to=$&tend
let clk0_delay_c15_f0 = (tclk0 - tin)*1e12
let clk180_delay_c15_f0 = (tclk180 - tin)*1e12
let duty0_c15_f0 = (tfall0 - tclk0)/period
let duty180_c15_f0 = (tfall180 - tclk180)/period
let supply_c15_f0 = -(charge1 + chargeq1)/period*1e3
echo "clk0_delay_c15_f0_ps = $&clk0_delay_c15_f0"
echo "clk180_delay_c15_f0_ps = $&clk180_delay_c15_f0"
echo "duty0_c15_f0 = $&duty0_c15_f0"
echo "duty180_c15_f0 = $&duty180_c15_f0"
echo "supply_c15_f0_ma = $&supply_c15_f0"

* COPY 2
meas tran tin when v(t2)=v(c2) rise=1 td=2.40n
let tend = tin + period
let from = tin
meas tran tap0 when v(xdut2.tap0)=$&half rise=1 td=$&from
let from = tap0
meas tran tsel when v(xdut2.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_2)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_2)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_2)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_2)=$&half fall=1 td=$&from
meas tran charge2 integ i(vdd2) from=$&tin to=$&tend
meas tran chargeq2 integ i(vddq2) from=$&tin to=$&tend
let clk0_delay_c0_f31 = (tclk0 - tin)*1e12
let clk180_delay_c0_f31 = (tclk180 - tin)*1e12
let duty0_c0_f31 = (tfall0 - tclk0)/period
let duty180_c0_f31 = (tfall180 - tclk180)/period
let supply_c0_f31 = -(charge2 + chargeq2)/period*1e3
echo "clk0_delay_c0_f31_ps = $&clk0_delay_c0_f31"
echo "clk180_delay_c0_f31_ps = $&clk180_delay_c0_f31"
echo "duty0_c0_f31 = $&duty0_c0_f31"
echo "duty180_c0_f31 = $&duty180_c0_f31"
echo "supply_c0_f31_ma = $&supply_c0_f31"

* COPY 3
meas tran tin when v(t3)=v(c3) rise=1 td=2.40n
let tend = tin + period
let from = tin
meas tran tap0 when v(xdut3.tap0)=$&half rise=1 td=$&from
let from = tap0
meas tran tap4 when v(xdut3.tap4)=$&half rise=1 td=$&from
let from = tap4
meas tran tap8 when v(xdut3.tap8)=$&half rise=1 td=$&from
let from = tap8
meas tran tsel when v(xdut3.sel)=$&half rise=1 td=$&from
let from = tsel
meas tran tclk0 when v(k0_3)=$&half rise=1 td=$&from
let from = tclk0
meas tran tfall0 when v(k0_3)=$&half fall=1 td=$&from
let from = tclk0 + ui/2
meas tran tclk180 when v(k180_3)=$&half rise=1 td=$&from
let from = tclk180
meas tran tfall180 when v(k180_3)=$&half fall=1 td=$&from
meas tran charge3 integ i(vdd3) from=$&tin to=$&tend
meas tran chargeq3 integ i(vddq3) from=$&tin to=$&tend
let clk0_delay_c8_f16 = (tclk0 - tin)*1e12
let clk180_delay_c8_f16 = (tclk180 - tin)*1e12
let duty0_c8_f16 = (tfall0 - tclk0)/period
let duty180_c8_f16 = (tfall180 - tclk180)/period
let supply_c8_f16 = -(charge3 + chargeq3)/period*1e3
echo "clk0_delay_c8_f16_ps = $&clk0_delay_c8_f16"
echo "clk180_delay_c8_f16_ps = $&clk180_delay_c8_f16"
echo "duty0_c8_f16 = $&duty0_c8_f16"
echo "duty180_c8_f16 = $&duty180_c8_f16"
echo "supply_c8_f16_ma = $&supply_c8_f16"

.endc
.end
