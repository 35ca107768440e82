// Register behind its own clock gate

module ensclk_gated_register #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] value,
    output logic [WIDTH-1:0] q
);

    logic gated;

    ensclk_clock_gate gate (
        .clk,
        .enable(load),
        .gated
    );

    always_ff @(posedge gated or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= value;
    end

endmodule
