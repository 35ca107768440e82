// Closed loop around a behavioural DCO and TDC
`timescale 1ns / 1ps

module tb_closed_loop;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int  CYCLES = 3000;
    localparam int  Q0 = 66;
    localparam int  LOCK_CODE = 35;
    localparam real F_TARGET = 990.1e6;
    localparam real K_DCO = 1e6;
    localparam real F_FREE = F_TARGET + LOCK_CODE * K_DCO;
    localparam real RATIO = 9.0 + 944767.0 / 1048576.0;
    localparam real G_TRUE = 40.0;
    localparam real D_TRUE = 2.0;
    localparam real STEP = 1.0 / F_TARGET / G_TRUE;

    real         lateness [0:CYCLES + 8];
    logic [19:0] phase [0:CYCLES + 8];
    int          edge_count = 0;
    int          off_lock = 0, large_errors = 0;
    int          next_edge, code;
    logic [19:0] source;

    initial begin
        phase[0] = '0;
        for (int j = 1; j <= CYCLES + 8; j++) phase[j] = phase[j-1] + 20'd944767;
        lateness[0] = 150e-12;
    end

    // Advance the divider edge by the period of the present fine code
    always @(posedge clk) begin
        if (rst_n) begin
            edge_count++;
            lateness[edge_count] = lateness[edge_count - 1] + RATIO / (F_FREE - K_DCO * ones(fine)) - 10e-9;
        end
    end

    // Convert the edge of three cycles back, which leads by r' and lags by d on ret_sel
    always @(negedge clk) begin
        next_edge = edge_count + 1;
        code = Q0;
        if (rst_n && next_edge >= 3) begin
            source = phase[next_edge - 3];
            code = $rtoi(Q0 + lateness[next_edge - 1] / STEP - G_TRUE * source[18:0] / 1048576.0
                         + (source[19] ? D_TRUE : 0.0) + 0.5);
            code = code < 0 ? 0 : (code > 80 ? 80 : code);
        end
        tdc_q = thermometer(code);
    end

    initial begin
        $display("closed loop: lock at fine code %0d from a 150 ps start error", LOCK_CODE);
        @(posedge rst_n);

        for (int t = 0; t < CYCLES; t++) begin
            @(posedge clk);
            #1;
            if (t % 500 == 499)
                $display("  cycle %0d: fine %0d, e %0d/64, g %0d/256, d %0d/64, lateness %.1f ps", t + 1,
                         ones(fine), $signed(dut.error), dut.g, $signed(dut.d), lateness[edge_count] * 1e12);
            if (t >= CYCLES - 1000) begin
                if (ones(fine) < LOCK_CODE - 1 || ones(fine) > LOCK_CODE + 1) off_lock++;
                if ($signed(dut.error) > 64 || $signed(dut.error) < -64) large_errors++;
            end
        end

        check(off_lock == 0, "closed_fine_holds_lock_code",
              $sformatf("%0d of 1000 cycles off %0d +-1", off_lock, LOCK_CODE));
        check(large_errors < 50, "closed_error_within_one_step",
              $sformatf("%0d of 1000 cycles beyond one TDC step", large_errors));
        check(dut.g > 10240 - 256 && dut.g < 10240 + 256, "closed_g_stays_near_true",
              $sformatf("g = %0d/256", dut.g));
        check($signed(dut.d) > 128 - 32 && $signed(dut.d) < 128 + 32, "closed_d_trains",
              $sformatf("d = %0d/64, true 128/64", $signed(dut.d)));
        finish();
    end

endmodule
