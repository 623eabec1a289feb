set platform $::env(FLOW_HOME)/platforms/sky130hd
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set netlist build/logic/synth/dq_byte.v
set out build/logic/sta
set clocks {clk_rd pclk}
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}

# VIEWS
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
define_corners {*}[dict keys $corners]
dict for {corner library} $corners {
    read_liberty -corner $corner $libraries/sky130_fd_sc_hd__$library.lib
}
read_verilog $netlist
link_design dq_byte
read_sdc rtl/dq_byte.sdc
foreach pattern {lpflow_* probe_p_* probec_p_*} {
    set_dont_use [get_lib_cells */sky130_fd_sc_hd__$pattern]
}

# WORST SLACK PER CLOCK AND CORNER
# Every check that ends at a register or output of the clock: setup and recovery for max, hold and removal for min.
proc worst_slack {clock corner delay} {
    set worst ""
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 100000 -endpoint_path_count 1 \
                  -sort_by_slack]
    foreach end $ends {
        set end_clock [$end target_clk]
        if {$end_clock eq "NULL" || [get_name $end_clock] ne $clock} continue
        set slack [$end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

proc write_figures {channel stage clocks corners} {
    foreach corner [dict keys $corners] {
        foreach clock $clocks {
            foreach {kind delay} {setup max hold min} {
                set slack [worst_slack $clock $corner $delay]
                set name ${kind}_slack_ns.$stage.$corner.$clock
                if {$slack eq ""} {
                    puts $channel "$name = none"
                } else {
                    puts $channel [format "%s = %.3f" $name [expr {$slack * 1e9}]]
                }
            }
        }
    }
}

# QUICK PLACEMENT
# Global placement alone: the wire estimate needs positions, not a legal placement.
initialize_floorplan -site unithd -utilization 40 -aspect_ratio 1 -core_space 10
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_io
source $platform/setRC.tcl
estimate_parasitics -placement

# REPAIR AS THE FLOW DOES
# Buffering of the resets and other wide fans first, then sizing and buffering for setup, as the stock flow does
# after placement, asked for 1 ns of setup margin. Both stages are reported.
file mkdir $out
set figures [open $out/slack.txt w]
puts $figures "cells.synthesised = [llength [get_cells *]]"
repair_design
estimate_parasitics -placement
write_figures $figures placed $clocks $corners
repair_timing -setup -setup_margin 1.0 -skip_pin_swap
estimate_parasitics -placement
puts $figures "cells.repaired = [llength [get_cells *]]"
write_figures $figures repaired $clocks $corners
close $figures
write_db $out/repaired.odb

# PATHS FOR READING
foreach corner [dict keys $corners] {
    report_checks -path_delay max -corner $corner -group_path_count 5 -fields {net fanout cap slew} -digits 3 \
        > $out/setup.$corner.txt
    report_checks -path_delay min -corner $corner -group_path_count 5 -fields {net fanout cap slew} -digits 3 \
        > $out/hold.$corner.txt
}
