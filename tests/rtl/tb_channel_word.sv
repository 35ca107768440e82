// Channel word integer part testbench
`timescale 1ns / 1ps

module tb_channel_word;

`include "harness.svh"

    ensclk_ctrl dut (.*);

    localparam logic [23:0] CHANNEL = {4'd9, 20'd944767};

    logic [31:0] value;
    int          moduli_out;

    // Count cycles whose div_mod leaves the channel's N and N + 1
    task automatic watch_moduli(input int cycles);
        moduli_out = 0;
        repeat (cycles) begin
            @(negedge clk);
            #1 if (div_mod != 4'd9 && div_mod != 4'd10) moduli_out++;
        end
    endtask

    task automatic check_refused(input int integer_part, input string name);
        write_register(FCW, {8'd0, 4'(integer_part), 20'h12345});
        read_register(STATUS, value);
        check(value[10] == 1'b1, {name, "_flagged"}, $sformatf("status %h", value));
        read_register(FCW, value);
        check(value[23:0] == CHANNEL, {name, "_channel_kept"}, $sformatf("fcw %h", value));
        watch_moduli(40);
        check(moduli_out == 0, {name, "_div_mod_held"}, $sformatf("%0d cycles off 9 and 10", moduli_out));
    endtask

    initial begin
        $display("channel word: integer parts 4 and 11 refused, 5 and 10 taken");
        @(posedge rst_n);
        watch_moduli(20);

        check_refused(4, "fcw_integer_4");
        check_refused(11, "fcw_integer_11");

        // Take the edges of the range, and clear the flag with them
        write_register(FCW, {8'd0, 4'd5, 20'd0});
        read_register(STATUS, value);
        check(value[10] == 1'b0, "fcw_flag_cleared", $sformatf("status %h", value));
        read_register(FCW, value);
        check(value[23:0] == {4'd5, 20'd0}, "fcw_integer_5_taken", $sformatf("fcw %h", value));
        write_register(FCW, {8'd0, 4'd10, 20'd0});
        read_register(FCW, value);
        check(value[23:0] == {4'd10, 20'd0}, "fcw_integer_10_taken", $sformatf("fcw %h", value));
        finish();
    end

endmodule
