.subckt clkdiv clk0 clk180 clk400 clk200 vdd vss
ac0 [clk0] [dc0] div_half
af1 d1 dc0 NULL NULL q1 d1 div_ff
af2 d2 q1 NULL NULL q2 d2 div_ff
ao1 [q1] [clk400] div_dac
ao2 [q2] [clk200] div_dac
.model div_half adc_bridge(in_low=0.8 in_high=1.0)
.model div_ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p ic=0)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends clkdiv
