# The detailed router's wires run longer on some layers than the global router's, and the antenna violations it
# then finds cost a second detailed route with its own pin access (about 6 CPU minutes). Diodes against ratios
# 20 % below the kit's did not keep that pass away (12 violations against 11), but the flow took 33.5 CPU minutes
# with them and 37.2 without, so they stay.
repair_antennas -ratio_margin 20 -diode_only
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
