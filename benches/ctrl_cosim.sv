// -----------------------------------------------------------------------------
// ctrl_cosim.sv  kimos_ctrl netlist as one d_cosim instance
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ivlng carries at most 32 bits on one port and waits forever on a wider
// one, so the 33 outputs take two vectors. Icarus keeps the declared port
// order, unlike Verilator.
module ctrl_cosim (
    input  wire [5:0]  pins,         // range_sel, trim[4:0]
    output wire [31:1] therm,
    output wire [1:0]  range_lines   // range_off, range_on
);

    kimos_ctrl dut (
        .trim      (pins[4:0]),
        .range_sel (pins[5]),
        .therm     (therm),
        .range_on  (range_lines[0]),
        .range_off (range_lines[1])
    );

endmodule
