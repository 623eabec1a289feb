bias_dc: reference currents across corners, power-down leakage and start-up from a supply ramp

* SUPPLIES
* The supply ramps in 1 us, and pd is asserted from 6 us to 8 us.
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
vpdsrc pdsrc 0 pwl(0 0 6u 0 6.05u {vdd} 8u {vdd} 8.05u 0)
xrpd pdsrc pd vss sky130_fd_pr__res_high_po w=0.69 l=1.4

* DUT
xbias vdd vss pd ib_preamp ib_taildac ib_tailpole ib_strobe bias

* LOADS
* Diode-connected PMOS as in each receiving block; ammeters in series with each.
vmpre vdd lpre 0
vmdac vdd ldac 0
vmpole vdd lpole 0
vmstr vdd lstr 0
xlpre ib_preamp ib_preamp lpre lpre sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xldac ib_taildac ib_taildac ldac ldac sky130_fd_pr__pfet_01v8 w=4.35 l=0.5 ad=1.26 as=1.26 pd=9.28 ps=9.28
xlpole ib_tailpole ib_tailpole lpole lpole sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlstr ib_strobe ib_strobe lstr lstr sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6

.tran 10n 10u
.control
run
meas tran ib_preamp_amps find i(vmpre) at=5u
meas tran ib_taildac_amps find i(vmdac) at=5u
meas tran ib_tailpole_amps find i(vmpole) at=5u
meas tran ib_strobe_amps find i(vmstr) at=5u
meas tran supply_amps find i(vsup) at=5u
meas tran pd_leak_amps find i(vmpre) at=7.9u
meas tran restart_amps find i(vmpre) at=9.9u
let settle_level = 0.95 * ib_preamp_amps
meas tran start_time when i(vmpre)=settle_level rise=1
let ib_preamp_ua = ib_preamp_amps * 1e6
let ib_taildac_ua = ib_taildac_amps * 1e6
let ib_tailpole_ua = ib_tailpole_amps * 1e6
let ib_strobe_ua = ib_strobe_amps * 1e6
let supply_ua = -supply_amps * 1e6
let pd_leak_na = pd_leak_amps * 1e9
let restart_ua = restart_amps * 1e6
let start_us = start_time * 1e6
echo "ib_preamp_ua = $&ib_preamp_ua"
echo "ib_taildac_ua = $&ib_taildac_ua"
echo "ib_tailpole_ua = $&ib_tailpole_ua"
echo "ib_strobe_ua = $&ib_strobe_ua"
echo "supply_ua = $&supply_ua"
echo "pd_leak_na = $&pd_leak_na"
echo "restart_ua = $&restart_ua"
echo "start_us = $&start_us"
.endc
