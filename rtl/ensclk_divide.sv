// Serial restoring divider, one quotient bit a cycle

module ensclk_divide #(
    parameter int DIVISOR_BITS = 42
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [47:0]             numerator,
    input  logic [47:0]             denominator,
    input  logic [DIVISOR_BITS-1:0] divisor,
    output logic [23:0]             quotient
);

    logic                    busy, gated, borrow;
    logic [4:0]              steps;
    logic [DIVISOR_BITS-1:0] divisor_in, remainder;
    logic [DIVISOR_BITS:0]   shifted, trial;
    logic [23:0]             low;

    ensclk_clock_gate gate (
        .clk,
        .enable(start || busy),
        .gated
    );

    // Keep only the divisor's low bits, which hold every divisor of words in range
    assign divisor_in = denominator[DIVISOR_BITS-1:0];

    assign shifted = {remainder, low[23]};
    assign {borrow, trial} = {1'b0, shifted} - {2'b0, divisor};

    // Shift the quotient bits in behind the numerator's low half, so the two share one register
    // Start from the top half, which must be below the divisor for a 24-bit quotient.
    // A quotient that would not fit, or a zero divisor, gives all ones at once.
    always_ff @(posedge gated or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            steps     <= '0;
            remainder <= '0;
            low       <= '0;
        end else if (start) begin
            if ({{DIVISOR_BITS - 24{1'b0}}, numerator[47:24]} >= divisor_in) begin
                busy <= 1'b0;
                low  <= '1;
            end else begin
                busy      <= 1'b1;
                steps     <= 5'd24;
                remainder <= DIVISOR_BITS'(numerator[47:24]);
                low       <= numerator[23:0];
            end
        end else if (busy) begin
            remainder <= borrow ? shifted[DIVISOR_BITS-1:0] : trial[DIVISOR_BITS-1:0];
            low       <= {low[22:0], !borrow};
            steps     <= steps - 5'd1;
            busy      <= steps != 5'd1;
        end
    end

    assign quotient = low;

    // Stop the simulation when the divisor, which the caller holds in its own register, moves during a division
`ifndef SYNTHESIS
    logic [DIVISOR_BITS-1:0] divisor_start;

    always @(posedge clk) begin
        if (start) divisor_start <= divisor_in;
        else if (busy && divisor != divisor_start) $fatal(1, "ensclk_divide: the divisor moved during a division");
    end
`endif

endmodule
