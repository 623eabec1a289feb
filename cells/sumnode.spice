.subckt sumnode inp inn outp outn dp dn vdd vss cal amp0 amp1 amp2 amp3 amp4 amp5 pole0 pole1 pole2 pole3 ib_preamp ib_taildac ib_tailpole

xpreamp inp inn outp outn vdd vss ib_preamp cal preamp
xtaildac dp dn polep polen vdd vss amp0 amp1 amp2 amp3 amp4 amp5 ib_taildac taildac
xtailpole polep polen outp outn vdd vss pole0 pole1 pole2 pole3 ib_tailpole tailpole
.ends sumnode
