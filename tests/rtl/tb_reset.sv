// Reset testbench for unknown outputs
`timescale 1ns / 1ps

module tb_reset;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    logic [110:0] unknown = '0;
    int           samples = 0;

    // Mark every output bit that is ever x or z
    task automatic sample();
        logic [110:0] outputs = {coarse, fine, div_mod, ret_sel, div_restart, lock, cal_fail, rdata};
        for (int i = 0; i < 111; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        int total;

        #2 sample();
        @(posedge rst_n);

        // Sample both edges and sweep the read address
        for (int t = 0; t < 40; t++) begin
            @(posedge clk);
            #1 sample();
            @(negedge clk);
            addr = 4'(t);
            #1 sample();
        end

        total = $countones(unknown);
        $display("reset_unknown_outputs = %0d", total);
        check(total == 0, "reset_known_outputs", $sformatf("%0d unknown output bits in %0d samples", total, samples));
        finish();
    end

endmodule
