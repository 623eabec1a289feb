.subckt pad_esd pad inner vddq vss
cw_pad pad vss 70f ; wire, est. (60 um pad on top metal, bump ring and route to the diodes)

* PRIMARY CLAMPS
* Five 10 um by 1 um fingers to vss. Toward vddq the p+/n-well junction is the drain of a gate-shorted pmos: the
* kit's diode_pd2nw_05v5 model stops a transient (timestep too small) once forward-biased by a fraction of a mV,
* which happens whenever the pad settles at vddq. The MOS junction model carries the same diode without that fault.
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=110 ; about 55 fF, perimeter for ESD current
xmesd_p pad vddq vddq vddq sky130_fd_pr__pfet_01v8_hvt w=10 l=0.5 nf=2 ad=50 as=2.9 pd=110 ps=21.16 ; drain as large as the vss diode, hvt and long for leakage

* SERIES RESISTOR
xrs pad inner vss sky130_fd_pr__res_high_po w=5.73 l=0.5 ; about 100 ohm ahead of the attenuator, wide for current
.ends pad_esd
