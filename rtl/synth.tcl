set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources {dq_pkg dq_pole_weights_pkg dq_sync dq_reset_sync dq_vote dq_prbs_gen dq_prbs_check dq_gearbox
             dq_zq_cal dq_offset_cal dq_adapt dq_rd_control dq_sequencer dq_apb_regs dq_byte}

# READ AND ELABORATE
yosys read_slang {*}[lmap name $sources {string cat rtl/ $name .sv}] --top dq_byte
yosys hierarchy -check -top dq_byte
yosys proc
yosys check -assert
yosys select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr}

# MAP TO THE TYPICAL LIBERTY
yosys synth -top dq_byte -flatten
yosys select -assert-none {t:$_DLATCH_*} {t:$_DLATCHSR_*}
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys select -assert-none {t:$_DLATCH_*} {t:$_DLATCHSR_*} {t:$_DFF_*}
yosys tee -o build/logic/synth/stat.txt stat -liberty $liberty
