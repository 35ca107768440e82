// Accumulator testbench
`timescale 1ns / 1ps

module tb_accumulator;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int F = 944767;
    localparam int CYCLES = 1000;

    logic [19:0] phase [0:CYCLES];
    logic        carry [0:CYCLES];
    realtime     last_fall = -1.0;
    int          off_edge_changes = 0, launch_errors = 0, phase_errors = 0, residue_errors = 0;
    int          carries = 0, total_carries = 0;

    // Record every launch that misses a falling edge
    always @(negedge clk) last_fall = $realtime;

    always @(div_mod or ret_sel) begin
        if (rst_n && $realtime != last_fall) off_edge_changes++;
    end

    // Build the reference sequence
    initial begin
        phase[0] = '0;
        carry[0] = 1'b0;
        for (int j = 1; j <= CYCLES; j++) begin
            {carry[j], phase[j]} = {1'b0, phase[j-1]} + 21'(F);
            total_carries += carry[j];
        end
    end

    initial begin
        $display("accumulator: F = %0d over %0d cycles", F, CYCLES);
        @(posedge rst_n);

        for (int j = 1; j <= CYCLES; j++) begin
            // Check the rising-edge state
            @(posedge clk);
            #1;
            if (dut.accumulator.phase !== phase[j] || dut.accumulator.carry !== carry[j])
                phase_errors++;
            if (j >= 3 && dut.accumulator.residue !== phase[j-2][18:0]) residue_errors++;

            // Check the falling-edge launch
            @(negedge clk);
            #1;
            if (div_mod !== 4'(9 + carry[j]) || j >= 2 && ret_sel !== phase[j-1][19]) launch_errors++;

            // Count the N + 1 launches that the divider sees
            if (div_mod === 4'd10) carries++;
        end

        check(phase_errors == 0, "accumulator_phase_and_carry", $sformatf("%0d mismatches", phase_errors));
        check(carries == total_carries && carries == (CYCLES * F) >> 20, "accumulator_carry_count",
              $sformatf("%0d carries", carries));
        check(launch_errors == 0, "accumulator_div_mod_ret_sel",
              $sformatf("%0d mismatches", launch_errors));
        check(residue_errors == 0, "accumulator_residue_pipeline",
              $sformatf("%0d mismatches", residue_errors));
        check(off_edge_changes == 0, "accumulator_falling_edge_launch",
              $sformatf("%0d changes away from a falling edge", off_edge_changes));
        finish();
    end

endmodule
