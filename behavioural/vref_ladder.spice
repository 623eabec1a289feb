.subckt vref_ladder vddq vss code0 code1 code2 code3 code4 code5 vref
bv raw vss v = 0.3 * v(vddq) * (0.60 + 0.004 * ((v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9) + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9)))
ro raw vref 1k
cd vref vss 2p
.ends vref_ladder
