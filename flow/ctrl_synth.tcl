# -----------------------------------------------------------------------------
# ctrl_synth.tcl  Synthesis of kimos_ctrl to sky130_fd_sc_hd
# -----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set out     $::env(OUT)

yosys read_slang rtl/kimos_ctrl.sv
yosys read_liberty -lib $liberty
yosys synth -top kimos_ctrl -flatten

# lpflow cells are kept out of the mapping, as in the stock flow
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# an output that equals an input gets its own buffer, so the SPICE netlist
# needs no alias between ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys tee -o [file rootname $out].stat stat -liberty $liberty
yosys write_json $out

# gate-level Verilog for the Icarus benches
yosys write_verilog -noattr [file rootname $out].v
