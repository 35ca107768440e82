// TDC decode and saturation testbench
`timescale 1ns / 1ps

module tb_decode;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int Q0 = 66;
    localparam int E_SAT = 24 * 64;

    integer      seed = 7;
    int          count_errors = 0, trials = 0;
    logic [31:0] value;
    logic [15:0] g_before;
    logic [11:0] d_before;

    // Drive one code and return the error it produced
    task automatic apply(input logic [79:0] code, output int error);
        @(negedge clk);
        tdc_q = code;
        @(posedge clk);
        #1 error = dut.error;
    endtask

    // Make a thermometer code with bubbles that keep its count
    function automatic logic [79:0] bubbled(input int count, input int depth);
        logic [79:0] code = thermometer(count);
        for (int k = 0; k < depth; k++) begin
            if (count - 1 - 2 * k >= 0 && count + 2 * k < 80) begin
                code[count - 1 - 2 * k] = 1'b0;
                code[count + 2 * k] = 1'b1;
            end
        end
        return code;
    endfunction

    initial begin
        int error, count, expected;
        logic [79:0] code;

        $display("decode: popcount with bubbles, q0 = %0d", Q0);
        @(posedge rst_n);

        // Disable cancellation and training
        write_register(LMS, 32'd0);
        write_register(CONTROL, 32'b0011);
        repeat (3) @(posedge clk);

        for (int t = 0; t < 300; t++) begin
            count = 1 + ($unsigned($random(seed)) % 79);
            code = bubbled(count, $unsigned($random(seed)) % 4);
            apply(code, error);
            trials++;
            if (error != 64 * (count - Q0)) begin
                count_errors++;
                if (count_errors <= 5)
                    $display("  code %h: e = %0d, expected %0d", code, error, 64 * (count - Q0));
            end
        end
        check(count_errors == 0, "decode_popcount_bubbles",
              $sformatf("%0d of %0d codes wrong", count_errors, trials));

        // Check the bus readback of e
        apply(bubbled(70, 2), error);
        read_register(STATUS, value);
        check($signed(value[31:16]) == 64 * 4 && value[7] == 1'b0, "decode_status_readback",
              $sformatf("status %h", value));

        // Clamp saturated codes by sign
        apply('0, error);
        check(error == -E_SAT && dut.saturated, "decode_saturated_early",
              $sformatf("e = %0d for q = 0", error));
        apply('1, error);
        check(error == E_SAT && dut.saturated, "decode_saturated_late",
              $sformatf("e = %0d for q = K", error));
        apply(~thermometer(40), error);
        check(error == -E_SAT && dut.saturated, "decode_falling_front_early",
              $sformatf("e = %0d for a falling front at stage 40", error));
        apply(~thermometer(2), error);
        check(error == -E_SAT && dut.saturated, "decode_falling_front_low",
              $sformatf("e = %0d for a falling front at stage 2", error));
        apply(~thermometer(79), error);
        check(error == -E_SAT && dut.saturated, "decode_falling_front_high",
              $sformatf("e = %0d for a falling front at stage 79", error));
        apply(thermometer(1), error);
        check(error == 64 * (1 - Q0) && !dut.saturated, "decode_edge_codes_unsaturated",
              $sformatf("e = %0d for q = 1", error));
        apply(thermometer(79), error);
        check(error == 64 * (79 - Q0) && !dut.saturated, "decode_edge_codes_unsaturated_top",
              $sformatf("e = %0d for q = 79", error));
        write_register(TARGET, {9'd0, 15'd1000, 8'(Q0)});
        apply('0, error);
        expected = error;
        apply('1, error);
        check(expected == -1000 && error == 1000, "decode_saturation_register",
              $sformatf("e = %0d and %0d with E_SAT = 1000", expected, error));

        // Hold the taps on saturated codes
        write_register(LMS, {2'd3, 2'd3, 12'd100, 16'(40 * 256)});
        write_register(CONTROL, 32'b0111);
        check(dut.g == 16'(40 * 256) && dut.d == 12'd100, "decode_lms_seed_load",
              $sformatf("g %0d, d %0d after a seed write", dut.g, dut.d));
        g_before = dut.g;
        d_before = dut.d;
        for (int t = 0; t < 300; t++) apply(t % 3 == 0 ? '1 : t % 3 == 1 ? '0 : ~thermometer(10 + t % 60), error);
        check(dut.g == g_before && dut.d == d_before, "decode_lms_holds_on_saturation",
              $sformatf("g %0d -> %0d, d %0d -> %0d", g_before, dut.g, d_before, dut.d));

        // Confirm that the same taps train on unsaturated codes
        for (int t = 0; t < 200; t++) apply(thermometer(t % 2 ? 79 : 1), error);
        check(dut.g != g_before || dut.d != d_before, "decode_lms_trains_unsaturated",
              $sformatf("g %0d, d %0d", dut.g, dut.d));

        finish();
    end

endmodule
