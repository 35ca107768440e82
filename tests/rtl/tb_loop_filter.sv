// Loop filter sign and clamp testbench
`timescale 1ns / 1ps

module tb_loop_filter;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int Q0 = 66;

    int path [$];
    int rises, falls, shape_errors, low_cycles;
    int doubled, single, others;
    int total, lowest, highest;
    logic signed [23:0] held;
    logic [31:0] target;

    // Hold a code for a number of cycles and record the fine code
    task automatic hold(input int code, input int cycles);
        path.delete();
        @(negedge clk);
        tdc_q = thermometer(code);
        for (int t = 0; t < cycles; t++) begin
            @(posedge clk);
            #1;
            path.push_back(ones(fine));
            if (fine !== 64'((65'd1 << ones(fine)) - 1)) shape_errors++;
        end
    endtask

    function automatic void count_moves();
        rises = 0;
        falls = 0;
        for (int i = 1; i < path.size(); i++) begin
            if (path[i] > path[i-1]) rises++;
            if (path[i] < path[i-1]) falls++;
        end
    endfunction

    // Count the moves of the code summed over windows of 8 cycles, which the dither leaves monotonic
    function automatic void count_window_moves();
        int sum, last;
        rises = 0;
        falls = 0;
        for (int i = 0; i + 8 <= path.size(); i += 8) begin
            sum = 0;
            for (int j = i; j < i + 8; j++) sum += path[j];
            if (i > 0 && sum > last) rises++;
            if (i > 0 && sum < last) falls++;
            last = sum;
        end
    endfunction

    // Sum the recorded codes and find their span
    function automatic void sum_codes();
        total = 0;
        lowest = 64;
        highest = 0;
        foreach (path[i]) begin
            total += path[i];
            if (path[i] < lowest) lowest = path[i];
            if (path[i] > highest) highest = path[i];
        end
    endfunction

    // Count the codes of the doubled and the single proportional step
    function automatic void count_steps(input int doubled_code, input int single_code);
        doubled = 0;
        single = 0;
        others = 0;
        foreach (path[i]) begin
            if (path[i] == doubled_code)     doubled++;
            else if (path[i] == single_code) single++;
            else if (path[i] != 32)          others++;
        end
    endfunction

    initial begin
        shape_errors = 0;
        $display("loop filter: constant errors of +-2 TDC steps");
        tdc_q = thermometer(Q0);
        @(posedge rst_n);
        write_register(LMS, 32'd0);

        // Proportional path alone
        write_register(GAINS, {3'd0, gain(0, 0, 0, 0), 3'd0, gain(1, 1, 0, 0)});
        write_register(CONTROL, 32'b0001);
        hold(Q0 + 2, 6);
        check(path[$] == 31, "filter_proportional_late_lowers", $sformatf("fine %0d", path[$]));
        hold(Q0 - 2, 6);
        check(path[$] == 33, "filter_proportional_early_raises", $sformatf("fine %0d", path[$]));

        // Integral path: a late code walks the code down to 0 and holds it there
        write_register(GAINS, {3'd0, gain(1, 4, 0, 0), 3'd0, gain(0, 0, 0, 0)});
        hold(Q0, 4);
        hold(Q0 + 2, 600);
        count_window_moves();
        check(falls > 20 && rises == 0, "filter_integral_late_lowers",
              $sformatf("%0d falls, %0d rises", falls, rises));
        check(path[$] == 0 && dut.loop_filter.integrator == 0, "filter_clamp_low",
              $sformatf("fine %0d, integrator %0d", path[$], dut.loop_filter.integrator));

        // An early code must raise the code at once, with no windup to unwind
        hold(Q0 - 2, 600);
        check(path[7] > 0, "filter_no_windup_low", $sformatf("fine %0d after 8 cycles", path[7]));
        count_window_moves();
        check(rises > 20 && falls == 0, "filter_integral_early_raises",
              $sformatf("%0d rises, %0d falls", rises, falls));
        check(path[$] == 64 && dut.loop_filter.integrator == 64 << 16, "filter_clamp_high",
              $sformatf("fine %0d, integrator %0d", path[$], dut.loop_filter.integrator));
        hold(Q0 + 2, 8);
        check(path[7] < 64, "filter_no_windup_high", $sformatf("fine %0d after 8 cycles", path[7]));

        // Open loop keeps the preset
        write_register(CODES, {17'd0, 7'd20, 1'b0, 7'd64});
        write_register(CONTROL, 32'b0011);
        hold(Q0 + 10, 20);
        count_moves();
        check(path[$] == 20 && rises == 0 && falls == 0, "filter_open_loop_preset",
              $sformatf("fine %0d with %0d moves", path[$], rises + falls));

        // Closing the loop starts from the preset, and a whole code is not dithered
        write_register(GAINS, {3'd0, gain(0, 0, 0, 0), 3'd0, gain(0, 0, 0, 0)});
        write_register(CONTROL, 32'b0001);
        hold(Q0 + 10, 64);
        check(path[0] == 20, "filter_closes_from_preset", $sformatf("fine %0d", path[0]));
        count_moves();
        check(path[$] == 20 && rises == 0 && falls == 0, "filter_dither_whole_code_holds",
              $sformatf("fine %0d with %0d moves", path[$], rises + falls));

        // The mean of a dithered code follows the integrator's fraction
        write_register(GAINS, {3'd0, gain(1, 4, 0, 0), 3'd0, gain(0, 0, 0, 0)});
        hold(Q0 + 2, 3);
        write_register(GAINS, {3'd0, gain(0, 0, 0, 0), 3'd0, gain(0, 0, 0, 0)});
        hold(Q0, 2);
        held = dut.loop_filter.integrator;
        hold(Q0 + 10, 64);
        sum_codes();
        check(held[15:0] != 0 && dut.loop_filter.integrator == held
              && (64 * longint'(held) - (longint'(total) <<< 16)) <= 65536
              && ((longint'(total) <<< 16) - 64 * longint'(held)) <= 65536,
              "filter_dither_mean", $sformatf("64 codes sum to %0d against %.4f a cycle", total, held / 65536.0));
        check(lowest == held >>> 16 && highest == lowest + 1, "filter_dither_two_codes",
              $sformatf("codes %0d to %0d around %.4f", lowest, highest, held / 65536.0));

        // Acquisition doubles the proportional step for its cycle count
        write_register(GAINS, {3'd0, gain(0, 0, 0, 0), 3'd0, gain(1, 1, 0, 0)});
        write_register(TARGET, {1'b0, 8'd4, 15'd1536, 8'(Q0)});
        read_register(TARGET, target);
        check(target[30:23] == 4 && target[22:0] == {15'd1536, 8'(Q0)}, "filter_acquire_field",
              $sformatf("TARGET reads %h", target));
        write_register(CODES, {17'd0, 7'd32, 1'b0, 7'd64});
        write_register(CONTROL, 32'b0011);
        hold(Q0 + 2, 4);
        write_register(CONTROL, 32'b0001);
        hold(Q0 + 2, 12);
        count_steps(30, 31);
        check(doubled == 4 && others == 0 && path[$] == 31, "filter_acquire_doubles_proportional",
              $sformatf("%0d doubled, %0d other codes, last %0d", doubled, others, path[$]));

        // A zero count leaves the gain alone
        write_register(TARGET, {1'b0, 8'd0, 15'd1536, 8'(Q0)});
        write_register(CONTROL, 32'b0011);
        hold(Q0 + 2, 4);
        write_register(CONTROL, 32'b0001);
        hold(Q0 + 2, 12);
        count_steps(30, 31);
        check(doubled == 0 && others == 0 && path[$] == 31, "filter_acquire_zero_off",
              $sformatf("%0d doubled, %0d other codes, last %0d", doubled, others, path[$]));

        check(shape_errors == 0, "filter_thermometer_shape", $sformatf("%0d codes not a thermometer", shape_errors));
        finish();
    end

endmodule
