.subckt bias vdd vss pd ib_preamp ib_taildac ib_tailpole ib_strobe
i1 ib_preamp vss 20u
i2 ib_taildac vss 20u
i3 ib_tailpole vss 20u
i4 ib_strobe vss 20u
.ends bias
