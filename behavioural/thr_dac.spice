.subckt thr_dac vdd vss code0 code1 code2 code3 code4 code5 code6 refp refn sense_p sense_n step=4m
bp rp vss v = (v(sense_p) + v(sense_n)) / 2 + {step} / 2 * ((v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9) + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9) + 64*(v(code6) > 0.9))
bn rn vss v = (v(sense_p) + v(sense_n)) / 2 - {step} / 2 * ((v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9) + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9) + 64*(v(code6) > 0.9))
rp rp refp 1k
rn rn refn 1k
cp refp vss 1p
cn refn vss 1p
.ends thr_dac
