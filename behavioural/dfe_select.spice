.subckt dfe_select vdd vss clk0 clk180 ep em op om err cal_force0 cal_force1 cal_force2 cal_force3 d_even d_odd d_full d_full_b err_r
* Speculative select, forced branches first.
bme me vss v = 1.8 * ((v(cal_force0) > 0.9) ? (v(ep) > 0.9) : (v(cal_force1) > 0.9) ? (v(em) > 0.9) : (v(d_odd) > 0.9) ? (v(ep) > 0.9) : (v(em) > 0.9))
bmo mo vss v = 1.8 * ((v(cal_force2) > 0.9) ? (v(op) > 0.9) : (v(cal_force3) > 0.9) ? (v(om) > 0.9) : (v(d_even) > 0.9) ? (v(op) > 0.9) : (v(om) > 0.9))
ame [me] [dme] sel_half
amo [mo] [dmo] sel_half
aer [err] [der] sel_half
ac0 [clk0] [dc0] sel_half
ac1 [clk180] [dc1] sel_half
ai0 dc0 dc0b sel_inv
ai1 dc1 dc1b sel_inv
afe dme dc0b NULL NULL qe qeb sel_ff
afo dmo dc1b NULL NULL qo qob sel_ff
afx der dc0b NULL NULL qx qxb sel_ff
aoe [qe] [d_even] sel_dac
aoo [qo] [d_odd] sel_dac
aox [qx] [err_r] sel_dac
bfull d_full vss v = (v(clk0) > 0.9) ? v(d_odd) : v(d_even)
bfullb d_full_b vss v = 1.8 - v(d_full)
.model sel_half adc_bridge(in_low=0.8 in_high=1.0)
.model sel_inv d_inverter(rise_delay=20p fall_delay=20p)
.model sel_ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p ic=0)
.model sel_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends dfe_select
