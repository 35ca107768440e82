// divclk count crossing testbench
`timescale 1ns / 1ps

module tb_divclk;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam int CYCLES = 400;

    integer seed = 11;
    int     sent [0:CYCLES];
    int     exact_errors = 0, total_sent = 0, total_counted = 0;
    logic   sending = 1'b0;

    // Send a number of divclk edges inside one reference cycle
    task automatic pulses(input int number, input realtime spacing);
        for (int k = 0; k < number; k++) begin
            divclk = 1'b1;
            #(spacing / 2);
            divclk = 1'b0;
            #(spacing / 2);
        end
    endtask

    initial begin
        $display("divclk: %0d cycles of known counts", CYCLES);
        @(posedge rst_n);

        // Keep the edges clear of the reference edges
        for (int j = 0; j < CYCLES; j++) begin
            @(posedge clk);
            sent[j] = $unsigned($random(seed)) % 8;
            #1 pulses(sent[j], 0.9);
        end
        @(posedge clk);
        for (int j = 0; j < CYCLES; j++) begin
            @(posedge clk);
            #0.5;
        end
        finish_exact();
    end

    // Compare each count with the cycle it belongs to, two edges back
    int edge_index = 0;
    always @(posedge clk) begin
        #0.2;
        if (rst_n && edge_index >= 3 && edge_index < CYCLES + 1)
            if (dut.divider_count !== 4'(sent[edge_index - 3])) exact_errors++;
        if (rst_n) edge_index++;
    end

    task automatic finish_exact();
        check(exact_errors == 0, "divclk_count_exact", $sformatf("%0d counts wrong", exact_errors));

        // Put edges on top of the reference edges and keep the total
        total_counted = 0;
        total_sent = 0;
        sending = 1'b1;
        fork
            begin
                for (int j = 0; j < CYCLES; j++) begin
                    int number = $unsigned($random(seed)) % 6;
                    @(posedge clk);
                    #(9.4 + 0.001 * ($unsigned($random(seed)) % 1000));
                    pulses(number, 0.25);
                    total_sent += number;
                end
                sending = 1'b0;
            end
            begin
                while (sending) begin
                    @(posedge clk);
                    #0.2 total_counted += dut.divider_count;
                end
                repeat (4) begin
                    @(posedge clk);
                    #0.2 total_counted += dut.divider_count;
                end
            end
        join
        check(total_counted == total_sent, "divclk_count_total",
              $sformatf("%0d counted of %0d sent", total_counted, total_sent));
        finish();
    endtask

endmodule
