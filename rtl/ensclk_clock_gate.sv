// Latch-based clock gate

module ensclk_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic open;

    // Hold the enable while the clock is high so that the gated clock can't glitch
    always_latch begin
        if (!clk) open = enable;
    end

    assign gated = clk && open;
`endif

endmodule
