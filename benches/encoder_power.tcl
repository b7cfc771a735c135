# Encoder power at the typical corner
# benches/encoder_flow.py runs this in openroad with the files in ENCODER_LIBERTY,
# ENCODER_ODB, ENCODER_SDC, ENCODER_SPEF and ENCODER_VCD, and the testbench's
# instance of the encoder in ENCODER_SCOPE.

# Load the typical corner, the routed block and its parasitics
read_liberty $::env(ENCODER_LIBERTY)
read_db $::env(ENCODER_ODB)
read_sdc $::env(ENCODER_SDC)
read_spef $::env(ENCODER_SPEF)
set_propagated_clock [all_clocks]

# Annotate every pin's activity from the ramp's VCD
read_vcd -scope $::env(ENCODER_SCOPE) $::env(ENCODER_VCD)
puts "activity begin"
report_activity_annotation -report_unannotated
puts "activity end"

# Report the power
report_power -digits 4
