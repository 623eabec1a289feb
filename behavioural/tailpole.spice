.subckt tailpole polep polen outp outn vdd vss pole0 pole1 pole2 pole3 ibias
rb vdd ibias 50k
* tau = 1.0 ns * 1.15^code on 1 pF.
bp polep vss i = v(polep) / (1k * pow(1.15, (v(pole0) > 0.9) + 2*(v(pole1) > 0.9) + 4*(v(pole2) > 0.9) + 8*(v(pole3) > 0.9)))
bn polen vss i = v(polen) / (1k * pow(1.15, (v(pole0) > 0.9) + 2*(v(pole1) > 0.9) + 4*(v(pole2) > 0.9) + 8*(v(pole3) > 0.9)))
cp polep vss 1p
cn polen vss 1p
* A decision of 1 lowers outp - outn.
bgp outp vss i = 0.5m * v(polep, polen)
bgn outn vss i = -0.5m * v(polep, polen)
.ends tailpole
