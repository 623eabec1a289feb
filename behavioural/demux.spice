.subckt demux d clk_half clk_quarter q0 q1 q2 q3 vdd vss
ad [d] [dd] dm_half
ah [clk_half] [dh] dm_half
aq [clk_quarter] [dq] dm_half
ahb dh dhb dm_inv
aqb dq dqb dm_inv
as0 dd dh NULL NULL s0 s0b dm_ff
as1 dd dhb NULL NULL s1 s1b dm_ff
aa s0 dqb NULL NULL a ab dm_ff
ab s1 dqb NULL NULL b bb dm_ff
ar0 a dq NULL NULL r0 r0b dm_ff
ar1 b dq NULL NULL r1 r1b dm_ff
ar2 s0 dq NULL NULL r2 r2b dm_ff
ar3 s1 dq NULL NULL r3 r3b dm_ff
ao0 [r0] [q0] dm_dac
ao1 [r1] [q1] dm_dac
ao2 [r2] [q2] dm_dac
ao3 [r3] [q3] dm_dac
.model dm_half adc_bridge(in_low=0.8 in_high=1.0)
.model dm_inv d_inverter(rise_delay=20p fall_delay=20p)
.model dm_ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p ic=0)
.model dm_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends demux
