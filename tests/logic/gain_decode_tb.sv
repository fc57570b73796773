// =============================================================================
// gain_decode_tb.sv    gain decode against its reference table
// =============================================================================

`timescale 1ns / 1ps

module gain_decode_tb;

    localparam int CHECKS_EXPECTED = 12 * 8;

    logic g1, g0;
    logic sel1, sel2, sel3;
    logic [2:0] selects;

    logic [2:0] reference [0:3];
    int checks   = 0;
    int failures = 0;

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

    // Reference table, selects by code {g1, g0}
    initial begin
        reference[0] = 3'b001;
        reference[1] = 3'b010;
        reference[2] = 3'b100;
        reference[3] = 3'b000;
    end

    task automatic check();
        logic [1:0] code;
        #5;
        code = {g1, g0};
        checks++;
        if ($isunknown(code) || selects !== reference[code]) begin
            failures++;
            $display("mismatch at %0t: code %b gives sel3..sel1 = %b, expected %b",
                     $time, code, selects, reference[code]);
        end
    endtask

    // Every ordered pair of codes, the bits changed together, G1 first and G0 first
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #1;
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from == to) continue;
                for (int order = 0; order < 3; order++) begin
                    {g1, g0} = from[1:0];
                    check();

                    case (order)
                        0: begin
                            {g1, g0} = to[1:0];
                            check();
                        end
                        1: begin
                            g1 = to[1];
                            check();
                            g0 = to[0];
                            check();
                        end
                        default: begin
                            g0 = to[0];
                            check();
                            g1 = to[1];
                            check();
                        end
                    endcase
                end
            end
        end

        if (checks != CHECKS_EXPECTED)
            $fatal(1, "ran %0d checks, expected %0d", checks, CHECKS_EXPECTED);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
