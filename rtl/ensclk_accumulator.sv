// Fractional accumulator and residue pipeline

module ensclk_accumulator #(
    parameter int RESIDUE_DELAY = 3,
    parameter logic [3:0] INTEGER_RESET = 4'd9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [3:0]  fcw_integer,
    input  logic [19:0] fcw_fraction,
    output logic [3:0]  div_mod,
    output logic        ret_sel,
    output logic [18:0] residue_ahead,
    output logic [18:0] residue,
    output logic        select
);

    if (RESIDUE_DELAY < 2) begin : check_delay
        $error("RESIDUE_DELAY must be at least 2");
    end

    logic [19:0] phase;
    logic        carry;
    logic        select_next;
    logic [19:0] history [1:RESIDUE_DELAY-1];

    // Step the phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            carry <= 1'b0;
            select_next <= 1'b0;
        end else if (!run) begin
            phase <= '0;
            carry <= 1'b0;
            select_next <= 1'b0;
        end else begin
            {carry, phase} <= {1'b0, phase} + {1'b0, fcw_fraction};
            select_next <= phase[19];
        end
    end

    // Launch modulus and edge select on the falling edge.
    // The divider and retimer latch them on the divclk edge that follows the
    // next rising ref edge, so a rising-edge launch would race that edge.
    // The divider applies its modulus to the cycle after that edge, while the
    // retimer applies its select to the edge itself, so the select goes out
    // one reference cycle after the modulus of the same residue.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_mod <= INTEGER_RESET;
            ret_sel <= 1'b0;
        end else begin
            div_mod <= fcw_integer + 4'(carry);
            ret_sel <= select_next;
        end
    end

    // Delay the residue to the code it produces
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k < RESIDUE_DELAY; k++) history[k] <= '0;
        end else begin
            history[1] <= phase;
            for (int k = 2; k < RESIDUE_DELAY; k++) history[k] <= history[k-1];
        end
    end

    // Tap one cycle early for the registered product
    if (RESIDUE_DELAY == 2) begin : ahead_from_phase
        assign residue_ahead = phase[18:0];
    end else begin : ahead_from_history
        assign residue_ahead = history[RESIDUE_DELAY-2][18:0];
    end

    assign residue = history[RESIDUE_DELAY-1][18:0];
    assign select  = history[RESIDUE_DELAY-1][19];

endmodule
