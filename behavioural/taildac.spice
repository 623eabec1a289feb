.subckt taildac dp dn polep polen vdd vss amp0 amp1 amp2 amp3 amp4 amp5 ibias
rb vdd ibias 50k
* Full scale 100 uA.
bp vss polep i = 100u / 63 * ((v(amp0) > 0.9) + 2*(v(amp1) > 0.9) + 4*(v(amp2) > 0.9) + 8*(v(amp3) > 0.9) + 16*(v(amp4) > 0.9) + 32*(v(amp5) > 0.9)) * (v(dp) > v(dn) ? 1 : 0)
bn vss polen i = 100u / 63 * ((v(amp0) > 0.9) + 2*(v(amp1) > 0.9) + 4*(v(amp2) > 0.9) + 8*(v(amp3) > 0.9) + 16*(v(amp4) > 0.9) + 32*(v(amp5) > 0.9)) * (v(dp) > v(dn) ? 0 : 1)
.ends taildac
