// =============================================================================
// gain_decode_reset_tb.sv    gain decode outputs from power-up
// =============================================================================

`timescale 1ns / 1ps

module gain_decode_reset_tb;

    localparam int SAMPLES_EXPECTED = 5;

    logic g1, g0;
    logic sel1, sel2, sel3;
    logic [2:0] selects;

    logic inputs_known = 1'b0;
    int samples         = 0;
    int unknown_outputs = 0;

    gain_decode dut (
        .g1   (g1),
        .g0   (g0),
        .sel1 (sel1),
        .sel2 (sel2),
        .sel3 (sel3)
    );

    // Icarus 13 takes $isunknown of a bare concatenation as unknown, so the
    // outputs are gathered on a net first.
    assign selects = {sel3, sel2, sel1};

    // Any output edge to x or z once the pins are driven
    always @(selects) begin
        if (inputs_known && $isunknown(selects)) begin
            unknown_outputs++;
            $display("unknown output at %0t: sel3..sel1 = %b", $time, selects);
        end
    end

    task automatic sample();
        #5;
        samples++;
        if ($isunknown(selects)) begin
            unknown_outputs++;
            $display("unknown output at %0t: code %b gives sel3..sel1 = %b",
                     $time, {g1, g0}, selects);
        end
    endtask

    // Pins undriven, then half driven, then every code
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10;
        g1 = 1'bz;
        g0 = 1'bz;
        #10;
        g1 = 1'b1;
        #10;

        g0 = 1'b0;
        inputs_known = 1'b1;
        sample();
        for (int code = 0; code < 4; code++) begin
            {g1, g0} = code[1:0];
            sample();
        end

        if (samples != SAMPLES_EXPECTED)
            $fatal(1, "took %0d samples, expected %0d", samples, SAMPLES_EXPECTED);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
