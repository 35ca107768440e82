// Serial restoring divider, one quotient bit a cycle

module ensclk_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [47:0] numerator,
    input  logic [47:0] denominator,
    output logic [23:0] quotient
);

    logic        busy, gated;
    logic [4:0]  steps;
    logic [48:0] remainder, trial;
    logic [47:0] divisor;
    logic [23:0] low;

    ensclk_clock_gate gate (
        .clk,
        .enable(start || busy),
        .gated
    );

    assign trial = {remainder[47:0], low[23]} - {1'b0, divisor};

    // Start from the top half, which must be below the divisor for a 24-bit quotient.
    // A quotient that would not fit, or a zero divisor, gives all ones at once.
    always_ff @(posedge gated or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            steps     <= '0;
            remainder <= '0;
            divisor   <= '0;
            low       <= '0;
            quotient  <= '0;
        end else if (start) begin
            divisor <= denominator;
            if ({24'd0, numerator[47:24]} >= denominator) begin
                busy     <= 1'b0;
                quotient <= '1;
            end else begin
                busy      <= 1'b1;
                steps     <= 5'd24;
                remainder <= {25'd0, numerator[47:24]};
                low       <= numerator[23:0];
            end
        end else if (busy) begin
            if (!trial[48]) remainder <= trial;
            else            remainder <= {remainder[47:0], low[23]};
            low      <= {low[22:0], 1'b0};
            quotient <= {quotient[22:0], !trial[48]};
            steps    <= steps - 5'd1;
            busy     <= steps != 5'd1;
        end
    end

endmodule
