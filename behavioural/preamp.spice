.subckt preamp inp inn outp outn vdd vss ibias cal
rb vdd ibias 50k
* Gain 1.7 into 1 kohm loads, 0.45 V common mode, one pole near 2.5 GHz.
bp vss outp i = 0.45m + 0.85m * v(inp, inn) * ((v(cal) > 0.9) ? 0 : 1)
bn vss outn i = 0.45m - 0.85m * v(inp, inn) * ((v(cal) > 0.9) ? 0 : 1)
rp outp vss 1k
rn outn vss 1k
cp outp vss 60f
cn outn vss 60f
.ends preamp
