# Digital part constraints

set period 488.28
set io_delay [expr {0.1 * $period}]

# Define the modulator clock
create_clock -name clk -period $period [get_ports clk]

# Budget the ports
# dout is valid from 30 ns after clk rises, inside this budget, and both blocks
# sample it on the falling edge. Its setup check therefore spans half a cycle.
set_input_delay -max $io_delay -clock clk [all_inputs -no_clocks]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Release test_en
# test_en is asynchronous. A rise reaches only the synchroniser's first stage,
# because every other register stays cleared until enable_sync is set. A fall
# clears every register, and one that misses the edge is cleared on the next.
set_false_path -from [get_ports test_en]

# Select the band
# band_4k is asynchronous and reaches only the decimator's synchroniser.
set_false_path -from [get_ports band_4k]

# Release por_n
# por_n comes from the chip's power-on reset, with no relation to clk. It clears
# every register at once, and when it rises every register but the first stage
# of each synchroniser (enable_meta, ready_meta, band_meta) already holds its
# next state, so neither edge has a timed path.
set_false_path -from [get_ports por_n]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
