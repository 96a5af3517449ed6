// -----------------------------------------------------------------------------
// kimos_ctrl.sv  Trim decoder and range drive
// -----------------------------------------------------------------------------

module kimos_ctrl (
    input  logic [4:0]  trim,
    input  logic        range_sel,
    output logic [31:1] therm,
    output logic        range_on,
    output logic        range_off
);

    // thermometer code, therm[k] high for k <= trim
    always_comb begin
        for (int k = 1; k <= 31; k++)
            therm[k] = (trim >= k[4:0]);
    end

    // range drive
    assign range_on  = range_sel;
    assign range_off = ~range_sel;

endmodule
