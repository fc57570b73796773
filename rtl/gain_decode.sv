// =============================================================================
// gain_decode.sv    gain code to tap selects
// =============================================================================

module gain_decode (
    input  logic g1,
    input  logic g0,
    output logic sel1,
    output logic sel2,
    output logic sel3
);

    // Code 11 closes no tap switch, so the whole string sets 16 kOhm.
    always_comb begin
        sel1 = 1'b0;
        sel2 = 1'b0;
        sel3 = 1'b0;
        case ({g1, g0})
            2'b00:   sel1 = 1'b1;
            2'b01:   sel2 = 1'b1;
            2'b10:   sel3 = 1'b1;
            default: ;
        endcase
    end

endmodule
