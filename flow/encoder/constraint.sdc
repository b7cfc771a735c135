# Encoder timing constraints
# The 19 comparators and the encoder share the clock buffer's output CLK, which is the
# encoder's clk port, so every port budget counts from a clk edge at that port.

current_design encoder

# Clock at 100 MS/s
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets by 5% either way
# The flow repairs under the derate that benches/encoder_timing.tcl judges with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the comparator bits from the comparators' SR latches
# Each output is a NOR of 0.5 um NMOS and stacked 1 um PMOS, about the drive of a nor2_1.
set comparator_bits [get_ports {coarse[*] fine[*]}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y $comparator_bits

# Drive the clock and the reset from buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# Budget the comparators: their bits settle up to 4 ns after the rising edge
# The comparators decide on the rising edge and hold until the next one; the encoder
# registers them on the falling edge. The slowest decision of the comparator bench at
# ss_hot (1 mV inputs) came 0.87 ns after the clock; inputs nearer the threshold take
# longer to regenerate, so the comparators get 4 ns of the 5 ns half period and the
# encoder keeps 1 ns for its input wires and setup. The SR latches change no earlier
# than the rising edge, hence a minimum of 0.
set_input_delay -clock clk -max 4.0 $comparator_bits
set_input_delay -clock clk -min 0.0 $comparator_bits

# Budget the reset from a register of the receiving logic on the rising edge
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Budget the code for the next stage: a register of the receiving logic on the next rising edge
# The code leaves the macro for the video receiver's logic: half a period for its wires
# and setup, and no hold beyond the same edge.
set code_outputs [get_ports {code[*] ovr unr}]
set_output_delay -clock clk -max 5.0 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# Load each output with 10 fF
set_load 0.010 $code_outputs
