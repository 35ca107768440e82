// Two-stage datapath latency testbench
`timescale 1ns / 1ps

module tb_pipeline;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int Q0 = 66;

    int          error_edges = 0, fine_edges = 0;
    logic [15:0] error_before;
    logic [63:0] fine_before;

    initial begin
        $display("pipeline: step of 4 TDC steps with kp = 1 and ki = 0");
        tdc_q = thermometer(Q0);
        @(posedge rst_n);

        // Cancel nothing and keep only the proportional path
        write_register(LMS, 32'd0);
        write_register(GAINS, {3'd0, gain(0, 0, 0, 0), 3'd0, gain(1, 0, 0, 0)});
        write_register(CONTROL, 32'b0001);
        repeat (4) @(posedge clk);
        error_before = dut.error;
        fine_before = fine;

        // Step the code after a falling edge and count rising edges
        @(negedge clk);
        tdc_q = thermometer(Q0 + 4);
        for (int edges = 1; edges <= 4; edges++) begin
            @(posedge clk);
            #1;
            if (error_edges == 0 && dut.error !== error_before) error_edges = edges;
            if (fine_edges == 0 && fine !== fine_before) fine_edges = edges;
        end

        $display("  e moved after %0d edges, fine after %0d edges", error_edges, fine_edges);
        check(error_before == 0 && dut.error == 256, "pipeline_error_value",
              $sformatf("e %0d -> %0d", $signed(error_before), $signed(dut.error)));
        check(error_edges == 1, "pipeline_error_one_clock", $sformatf("%0d clocks", error_edges));
        check(fine_edges == 2, "pipeline_fine_two_clocks", $sformatf("%0d clocks", fine_edges));
        check(ones(fine_before) == 32 && ones(fine) == 28, "pipeline_fine_value",
              $sformatf("fine %0d -> %0d", ones(fine_before), ones(fine)));
        finish();
    end

endmodule
