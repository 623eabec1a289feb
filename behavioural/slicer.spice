.subckt slicer inp inn refp refn clk outp outn vdd vss trim0 trim1 trim2 trim3 trim4 trim5
bc cmp vss v = v(inp, inn) - v(refp, refn)
acmp [cmp] [dcmp] slicer_zero
aclk [clk] [dclk] slicer_half
aff dcmp dclk NULL NULL q qb slicer_ff
aq [q] [outp] slicer_dac
aqb [qb] [outn] slicer_dac
.model slicer_zero adc_bridge(in_low=0 in_high=0)
.model slicer_half adc_bridge(in_low=0.8 in_high=1.0)
.model slicer_ff d_dff(clk_delay=150p set_delay=150p reset_delay=150p ic=0)
.model slicer_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends slicer
