// -----------------------------------------------------------------------------
// ctrl_reset.sv  Unknown kimos_ctrl outputs after power-up
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset;

    localparam int STATES = 64;
    localparam int LINES  = 33;

    wire [LINES-1:0] lines [STATES];

    // one netlist for every input state, each driven from time zero
    for (genvar state = 0; state < STATES; state++) begin : power_up
        localparam logic [5:0] PINS = state;

        kimos_ctrl dut (
            .trim      (PINS[4:0]),
            .range_sel (PINS[5]),
            .therm     (lines[state][30:0]),
            .range_on  (lines[state][31]),
            .range_off (lines[state][32])
        );
    end

    // count after the inputs settle
    int unknown = 0;
    int checked = 0;

    // $isunknown reads these cell outputs as unknown in Icarus 13 even at a
    // known level, so each bit is compared with both levels instead.
    initial begin
        #100;
        for (int state = 0; state < STATES; state++)
            for (int line = 0; line < LINES; line++) begin
                checked++;
                if (lines[state][line] !== 1'b0 && lines[state][line] !== 1'b1) begin
                    unknown++;
                    $display("* unknown: state %0d, line %0d is %b", state, line, lines[state][line]);
                end
            end
        $display("* checked %0d outputs of %0d input states", checked, STATES);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
