// TDC decode and quantisation-error cancellation

module ensclk_cancel #(
    parameter int K = 80,
    localparam int CODE_BITS = $clog2(K + 1)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [K-1:0]         tdc_q,
    input  logic [7:0]           q0,
    input  logic [14:0]          e_sat,
    input  logic [15:0]          g,
    input  logic signed [11:0]   d,
    input  logic [18:0]          residue_ahead,
    input  logic [18:0]          residue,
    input  logic                 select,
    output logic signed [15:0]   error,
    output logic                 saturated,
    output logic                 residue_above,
    output logic                 residue_below,
    output logic                 error_select
);

    localparam logic [18:0] QUARTER = 19'd1 << 18;

    logic [CODE_BITS-1:0] count;
    logic                 early, late;
    logic [13:0]          cancel_term;
    logic signed [17:0]   sum;
    logic signed [15:0]   error_next;

    // Count ones so that bubbles cost one step at most
    always_comb begin
        count = '0;
        for (int i = 0; i < K; i++) count = count + CODE_BITS'(tdc_q[i]);
    end

    // Read the polarity of the front.
    // A stop that comes after ref has fallen finds ref's falling front in the
    // line, zeros at the start and ones above them. It is taken as early, like
    // an empty line. Two stages are read at the start so that a bubble at a
    // rising front of one or two stages still reads as rising.
    assign late  = count == CODE_BITS'(K);
    assign early = !(tdc_q[0] || tdc_q[1]) && !late;

    // Scale the residue one cycle early.
    // The product is registered from the residue one stage ahead, which keeps
    // the multiplier out of the path from tdc_q to e.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cancel_term <= '0;
        else        cancel_term <= 14'((36'(g) * 36'(residue_ahead) + (36'd1 << 21)) >> 22);
    end

    // Cancel and saturate
    always_comb begin
        sum = 18'(signed'({1'b0, count})) - 18'(signed'({1'b0, q0}));
        sum = (sum <<< 6) + 18'(signed'({1'b0, cancel_term}));
        if (select) sum = sum - 18'(d);

        if (sum > 18'sd32767)       error_next = 16'sh7fff;
        else if (sum < -18'sd32768) error_next = 16'sh8000;
        else                        error_next = 16'(sum);

        // Clamp saturated codes with their sign
        if (early)     error_next = -16'(signed'({1'b0, e_sat}));
        else if (late) error_next = 16'(signed'({1'b0, e_sat}));
    end

    // Register the error with its regressors
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error         <= '0;
            saturated     <= 1'b0;
            residue_above <= 1'b0;
            residue_below <= 1'b0;
            error_select  <= 1'b0;
        end else begin
            error         <= error_next;
            saturated     <= early || late;
            residue_above <= residue > QUARTER;
            residue_below <= residue < QUARTER;
            error_select  <= select;
        end
    end

endmodule
