// LMS freeze testbench
`timescale 1ns / 1ps

module tb_freeze;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    // Train on unsaturated codes and report whether each tap moved
    task automatic train(input logic [19:0] fraction, output bit g_moved, output bit d_moved);
        logic [15:0] g_seed = 16'(40 * 256);
        logic [11:0] d_seed = 12'd100;
        write_register(FCW, {8'd0, 4'd9, fraction});
        write_register(LMS, {2'd3, 2'd3, d_seed, g_seed});
        write_register(CONTROL, 32'b0111);
        repeat (2) @(posedge clk);
        g_moved = 0;
        d_moved = 0;
        for (int t = 0; t < 300; t++) begin
            @(negedge clk);
            tdc_q = thermometer(t % 3 ? 70 : 60);
            @(posedge clk);
            #1;
            g_moved |= dut.g != g_seed;
            d_moved |= dut.d != d_seed;
        end
    endtask

    initial begin
        bit g_moved, d_moved;

        $display("freeze: taps on integer, half-integer and fractional channels");
        @(posedge rst_n);

        train(20'd0, g_moved, d_moved);
        check(!g_moved && !d_moved, "freeze_integer_channel", $sformatf("g moved %0d, d moved %0d", g_moved, d_moved));

        train(20'h80000, g_moved, d_moved);
        check(!g_moved && d_moved, "freeze_half_channel", $sformatf("g moved %0d, d moved %0d", g_moved, d_moved));

        train(20'd1000, g_moved, d_moved);
        check(!g_moved && !d_moved, "freeze_near_integer_channel", $sformatf("g moved %0d, d moved %0d", g_moved, d_moved));

        train(20'd944767, g_moved, d_moved);
        check(g_moved && d_moved, "freeze_fractional_channel_trains", $sformatf("g moved %0d, d moved %0d", g_moved, d_moved));

        finish();
    end

endmodule
