// Sign-LMS taps for the cancellation gain and duty error

module ensclk_lms #(
    parameter logic [15:0] G_RESET = 16'd10240,
    parameter logic [11:0] D_RESET = 12'd0
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                load,
    input  logic                set_g,
    input  logic [15:0]         g_value,
    input  logic                train,
    input  logic [15:0]         g_seed,
    input  logic signed [11:0]  d_seed,
    input  logic [1:0]          mu_g,
    input  logic [1:0]          mu_d,
    input  logic                freeze_g,
    input  logic                freeze_d,
    input  logic signed [15:0]  error,
    input  logic                saturated,
    input  logic                residue_above,
    input  logic                residue_below,
    input  logic                error_select,
    output logic [15:0]         g,
    output logic signed [11:0]  d
);

    localparam logic signed [17:0] G_MIN = 18'sd256;
    localparam logic signed [17:0] G_MAX = 18'sd65535;
    localparam logic signed [13:0] D_MIN = -14'sd2048;
    localparam logic signed [13:0] D_MAX = 14'sd2047;

    logic               error_positive, error_negative;
    logic               g_up, g_down, d_up, d_down;
    logic signed [17:0] g_step, g_next;
    logic signed [13:0] d_step, d_next;

    // Form the sign products
    assign error_positive = !error[15] && (error != '0);
    assign error_negative = error[15];

    assign g_down = (error_positive && residue_above) || (error_negative && residue_below);
    assign g_up   = (error_positive && residue_below) || (error_negative && residue_above);
    assign d_up   = error_select ? error_positive : error_negative;
    assign d_down = error_select ? error_negative : error_positive;

    // Step and clamp
    always_comb begin
        g_step = 18'sd1 <<< mu_g;
        d_step = 14'sd1 <<< mu_d;

        g_next = 18'(signed'({1'b0, g}));
        if (g_up)        g_next = g_next + g_step;
        else if (g_down) g_next = g_next - g_step;
        if (g_next < G_MIN)      g_next = G_MIN;
        else if (g_next > G_MAX) g_next = G_MAX;

        d_next = 14'(d);
        if (d_up)        d_next = d_next + d_step;
        else if (d_down) d_next = d_next - d_step;
        if (d_next < D_MIN)      d_next = D_MIN;
        else if (d_next > D_MAX) d_next = D_MAX;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g <= G_RESET;
            d <= D_RESET;
        end else if (load) begin
            g <= g_seed;
            d <= d_seed;
        end else if (set_g) begin
            g <= g_value;
        end else if (train && !saturated) begin
            if (!freeze_g) g <= g_next[15:0];
            if (!freeze_d) d <= d_next[11:0];
        end
    end

endmodule
