# -----------------------------------------------------------------------------
# ctrl.sdc  Virtual clock bound on the trim decoder
# -----------------------------------------------------------------------------

current_design kimos_ctrl

# virtual clock
# TRIM is static and a RANGE change is followed by about three carrier
# periods of settling (60 us or more), so a 200 ns bound costs the filter nothing.
set period    200.0
set io_share  0.2

create_clock -name vclk -period $period

# ports
set inputs  [all_inputs]
set therm   [get_ports {therm[*]}]
set range   [get_ports {range_on range_off}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  -clock vclk -max [expr {$period * $io_share}] $inputs
set_input_delay  -clock vclk -min 0.0 $inputs
set_output_delay -clock vclk -max [expr {$period * $io_share}] [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

# Each range line drives the top-plate switches of two capacitor banks,
# about 0.7 pF of gate each, and a thermometer line one inverter.
set_load 1.5  $range
set_load 0.02 $therm

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
