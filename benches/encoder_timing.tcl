# Encoder timing at one Liberty corner
# benches/encoder_flow.py runs this in openroad with the files in ENCODER_LIBERTY,
# ENCODER_ODB, ENCODER_SDC and ENCODER_SPEF, and judges what it prints: the
# parasitics' annotation, check_setup, one line for each clock-edge pair and check,
# and OpenSTA's worst slacks.

# Load one corner, the routed block and its parasitics
read_liberty $::env(ENCODER_LIBERTY)
read_db $::env(ENCODER_ODB)
read_sdc $::env(ENCODER_SDC)
read_spef $::env(ENCODER_SPEF)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time the reset's release too
set sta_recovery_removal_checks_enabled 1

# Report unannotated drivers and constraint problems
puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"
puts "check begin"
check_setup -verbose
puts "check end"

# Report the worst path of each clock-edge pair
# rise to fall: comparator inputs into the falling-edge registers; fall to rise: those
# registers into the rising-edge registers; rise to rise: the rising-edge registers
# to the outputs, and the reset
foreach {launch capture} {rise fall fall rise rise rise} {
    foreach check {max min} {
        set ends [find_timing_paths -${launch}_from [get_clocks clk] -${capture}_to [get_clocks clk] \
                      -path_delay $check -group_path_count 1]
        foreach end $ends {
            puts "edge $launch $capture $check [get_property $end slack]\
                  [get_full_name [get_property $end endpoint]]"
        }
    }
}

# Report the worst slacks over every path
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Write the worst paths for the reader
report_checks -path_delay min_max -group_path_count 2 -fields {slew cap fanout} \
    > $::env(ENCODER_PATHS)
