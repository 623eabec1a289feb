.subckt attenuator in out vdd vss cal
rser in out 3.5k
csr in out 43f
rsh out mid 1.5k
csh out vss 100f
bsw mid vss i = (v(cal) > 0.9) ? 0 : v(mid) / 10
.ends attenuator
