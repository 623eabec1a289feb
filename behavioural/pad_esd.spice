.subckt pad_esd pad inner vddq vss
rs pad inner 5
cp pad vss 200f
.ends pad_esd
