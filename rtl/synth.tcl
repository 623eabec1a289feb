set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources {dq_pkg dq_pole_weights_pkg dq_sync dq_reset_sync dq_vote dq_prbs_gen dq_prbs_check dq_gearbox
             dq_zq_cal dq_offset_cal dq_adapt dq_rd_control dq_sequencer dq_apb_regs dq_byte}
set out build/logic/synth

# The platform keeps its isolation, level-shifter and probe cells out of logic, and so do we.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# READ AND ELABORATE
yosys read_slang {*}[lmap name $sources {string cat rtl/ $name .sv}] --top dq_byte
yosys hierarchy -check -top dq_byte
yosys proc
yosys check -assert
yosys select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr}

# MAP TO THE TYPICAL LIBERTY
yosys synth -top dq_byte -flatten
yosys select -assert-none {t:$_DLATCH_*} {t:$_DLATCHSR_*}
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys select -assert-none {t:$_DLATCH_*} {t:$_DLATCHSR_*} {t:$_DFF_*}

# NETLIST FOR TIMING
# The cells' own views give check their port directions.
yosys read_liberty -lib $liberty
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_4 A X
yosys check -assert -mapped
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -nohex -nodec $out/dq_byte.v
