// Behavioural divider for the settling run
`timescale 1ps / 1ps

module ensclk_divider_model #(
    parameter int         HIGH_CYCLES   = 2,
    parameter logic [3:0] FIRST_MODULUS = 4'd9
) (
    input  wire       dco,
    input  wire [3:0] div_mod,
    output logic      divclk
);

    int         remaining = 1;
    int         high_left = 0;
    logic [3:0] modulus = FIRST_MODULUS;

    initial divclk = 1'b0;

    // Count DCO edges and latch the modulus on the divider edge
    always @(posedge dco) begin
        remaining = remaining - 1;
        if (remaining == 0) begin
            divclk = 1'b1;
            modulus = div_mod;
            remaining = modulus;
            high_left = HIGH_CYCLES;
        end else if (high_left > 0) begin
            high_left = high_left - 1;
            if (high_left == 0) divclk = 1'b0;
        end
    end

endmodule
