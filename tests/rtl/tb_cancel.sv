// Quantisation-error cancellation and LMS testbench
`timescale 1ns / 1ps

module tb_cancel;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int F = 944767;
    localparam int Q0 = 66;
    localparam int DELAY = 3;
    localparam int G_TRUE = 40 * 256;
    localparam int D_TRUE = 3 * 64;
    localparam int SETTLE_CYCLES = 1000;
    localparam int TRAIN_CYCLES = 8000;

    logic [19:0] phase [0:SETTLE_CYCLES + TRAIN_CYCLES + 8];
    int          edge_count = 0;
    bit          driving = 1'b0;
    int          worst = 0, misses = 0, error;
    int          g_start, d_start;

    // Build the reference phase from the first rising edge
    initial begin
        phase[0] = '0;
        for (int j = 1; j <= SETTLE_CYCLES + TRAIN_CYCLES + 8; j++) phase[j] = phase[j-1] + 20'(F);
    end

    // Model the TDC: the code read at edge m carries the residue of edge m - DELAY
    function automatic int code_for(input int m);
        logic [19:0] source;
        longint      lead;
        if (m < DELAY) return Q0;
        source = phase[m - DELAY];
        lead = (longint'(G_TRUE) * source[18:0] + (longint'(1) << 27)) >>> 28;
        return Q0 - int'(lead) + (source[19] ? D_TRUE / 64 : 0);
    endfunction

    always @(posedge clk) if (rst_n) edge_count++;

    always @(negedge clk) if (driving) tdc_q = thermometer(code_for(edge_count + 1));

    initial begin
        $display("cancel: F = %0d, g_true = %0d/256, d_true = %0d/64", F, G_TRUE, D_TRUE);

        // Start from the true taps with training off
        tdc_q = thermometer(Q0);
        driving = 1'b1;
        @(posedge rst_n);
        write_register(LMS, {2'd0, 2'd0, 12'(D_TRUE), 16'(G_TRUE)});
        write_register(CONTROL, 32'b0011);
        repeat (8) @(posedge clk);

        for (int t = 0; t < SETTLE_CYCLES; t++) begin
            @(posedge clk);
            #1 error = dut.error;
            if (error > worst) worst = error;
            if (-error > worst) worst = -error;
            if (error > 64 || error < -64) misses++;
        end
        check(misses == 0, "cancel_within_one_step",
              $sformatf("%0d of %0d cycles beyond 64, worst %0d", misses, SETTLE_CYCLES, worst));
        $display("  worst |e| with true taps: %0d/64 step", worst);

        // Train from 0.8 g_true and d = 0
        write_register(LMS, {2'd1, 2'd2, 12'd0, 16'(G_TRUE * 8 / 10)});
        write_register(CONTROL, 32'b0111);
        g_start = dut.g;
        d_start = dut.d;
        for (int t = 0; t < TRAIN_CYCLES; t++) begin
            @(posedge clk);
            if (t % 2000 == 1999) $display("  cycle %0d: g = %0d/256, d = %0d/64", t + 1, dut.g, $signed(dut.d));
        end
        check(dut.g > g_start && $signed(dut.d) > d_start, "cancel_lms_sign",
              $sformatf("g %0d -> %0d, d %0d -> %0d", g_start, dut.g, d_start, $signed(dut.d)));
        check(dut.g >= G_TRUE - 128 && dut.g <= G_TRUE + 128, "cancel_lms_g_converges",
              $sformatf("g = %0d/256, target %0d/256", dut.g, G_TRUE));
        check($signed(dut.d) >= D_TRUE - 16 && $signed(dut.d) <= D_TRUE + 16, "cancel_lms_d_converges",
              $sformatf("d = %0d/64, target %0d/64", $signed(dut.d), D_TRUE));
        finish();
    end

endmodule
