.subckt termination pad vddq vss en_b code0 code1 code2 code3 code4 code5
* Code 0 is 72 ohm, code 63 is 38 ohm, linear in conductance.
bterm vddq pad i = ((v(en_b) < 0.9) ? 1 : 0) * v(vddq, pad) * (1/72 + (1/38 - 1/72) * ((v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9) + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9)) / 63)
cp pad vss 100f
.ends termination
