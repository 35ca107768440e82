// ensclk loop logic

module ensclk_ctrl #(
    parameter int K = 80,
    parameter int RESIDUE_DELAY = 3,
    parameter logic [23:0] FCW_RESET = {4'd9, 20'd944767},
    parameter logic [3:0]  CONTROL_RESET = 4'b0101,
    parameter logic [6:0]  COARSE_RESET = 7'd64,
    parameter logic [6:0]  FINE_RESET = 7'd32,
    parameter logic [12:0] KP_RESET = 13'h09a2,
    parameter logic [12:0] KI_RESET = 13'h0aa8,
    parameter logic [7:0]  Q0_RESET = 8'd66,
    parameter logic [14:0] E_SAT_RESET = 15'd1536,
    parameter logic [7:0]  ACQUIRE_CYCLES_RESET = 8'd0,
    parameter logic [15:0] G_RESET = 16'd10240,
    parameter logic [11:0] D_RESET = 12'd0,
    parameter logic [1:0]  MU_G_RESET = 2'd0,
    parameter logic [1:0]  MU_D_RESET = 2'd0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [K-1:0] tdc_q,
    output logic [6:0]   coarse,
    output logic [63:0]  fine,
    output logic [3:0]   div_mod,
    output logic         ret_sel,
    output logic         div_restart,
    input  logic [3:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         we,
    output logic [31:0]  rdata
);

    localparam int CODE_BITS = $clog2(K + 1);

    if (CODE_BITS > 8) begin : check_length
        $error("K must be below 256 to fit the target field");
    end

    typedef enum logic [3:0] {
        FCW     = 4'h0,
        CONTROL = 4'h1,
        CODES   = 4'h2,
        GAINS   = 4'h3,
        TARGET  = 4'h4,
        LMS     = 4'h5,
        STATUS  = 4'h6,
        TAPS    = 4'h7
    } address_t;

    logic [3:0]  fcw_integer;
    logic [19:0] fcw_fraction;
    logic        enable, open_loop, lms_enable, restart;
    logic [6:0]  coarse_manual, fine_preset;
    logic [12:0] kp, ki;
    logic [7:0]  q0;
    logic [14:0] e_sat;
    logic [7:0]  acquire_cycles;
    logic [15:0] g_seed;
    logic signed [11:0] d_seed;
    logic [1:0]  mu_g, mu_d;

    logic               run, closed, reload;
    logic               closed_last, acquire;
    logic [7:0]         acquire_count;
    logic [19:0]        twice_fraction;
    logic               freeze_g, freeze_d;
    logic [18:0]        residue_ahead, residue;
    logic               select;
    logic signed [15:0] error;
    logic               saturated, residue_above, residue_below, error_select;
    logic [15:0]        g;
    logic signed [11:0] d;
    logic [6:0]         fine_code;

    // Write the register bus
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {fcw_integer, fcw_fraction}                 <= FCW_RESET;
            {restart, lms_enable, open_loop, enable}    <= CONTROL_RESET;
            coarse_manual                               <= COARSE_RESET;
            fine_preset                                 <= FINE_RESET;
            kp                                          <= KP_RESET;
            ki                                          <= KI_RESET;
            q0                                          <= Q0_RESET;
            e_sat                                       <= E_SAT_RESET;
            acquire_cycles                              <= ACQUIRE_CYCLES_RESET;
            g_seed                                      <= G_RESET;
            d_seed                                      <= D_RESET;
            mu_g                                        <= MU_G_RESET;
            mu_d                                        <= MU_D_RESET;
        end else if (we) begin
            case (addr)
                FCW:     {fcw_integer, fcw_fraction} <= wdata[23:0];
                CONTROL: {restart, lms_enable, open_loop, enable} <= wdata[3:0];
                CODES: begin
                    coarse_manual <= wdata[6:0];
                    fine_preset   <= wdata[14:8];
                end
                GAINS: begin
                    kp <= wdata[12:0];
                    ki <= wdata[28:16];
                end
                TARGET: begin
                    q0             <= wdata[7:0];
                    e_sat          <= wdata[22:8];
                    acquire_cycles <= wdata[30:23];
                end
                LMS: begin
                    g_seed <= wdata[15:0];
                    d_seed <= wdata[27:16];
                    mu_g   <= wdata[29:28];
                    mu_d   <= wdata[31:30];
                end
                default: ;
            endcase
        end
    end

    // Read the register bus
    always_comb begin
        case (addr)
            FCW:     rdata = {8'd0, fcw_integer, fcw_fraction};
            CONTROL: rdata = {28'd0, restart, lms_enable, open_loop, enable};
            CODES:   rdata = {17'd0, fine_preset, 1'b0, coarse_manual};
            GAINS:   rdata = {3'd0, ki, 3'd0, kp};
            TARGET:  rdata = {1'b0, acquire_cycles, e_sat, q0};
            LMS:     rdata = {mu_d, mu_g, d_seed, g_seed};
            STATUS:  rdata = {error, 8'd0, saturated, fine_code};
            TAPS:    rdata = {4'd0, d, g};
            default: rdata = '0;
        endcase
    end

    // Reload the taps one cycle after a seed write, once the seeds hold it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reload <= 1'b0;
        else        reload <= we && (addr == LMS);
    end

    // Decode the modes
    assign run    = enable && !restart;
    assign closed = run && !open_loop;

    // Count the acquisition cycles from the closing edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            closed_last   <= 1'b0;
            acquire_count <= 8'd0;
        end else begin
            closed_last <= closed;
            if (!closed)                  acquire_count <= 8'd0;
            else if (!closed_last)        acquire_count <= acquire_cycles;
            else if (acquire_count != '0) acquire_count <= acquire_count - 8'd1;
        end
    end

    assign acquire = acquire_count != '0;

    // Freeze a tap whose regressor drifts inside the loop bandwidth
    assign twice_fraction = {fcw_fraction[18:0], 1'b0};
    assign freeze_g = (twice_fraction < 20'h10000) || (twice_fraction > 20'hf0000);
    assign freeze_d = (fcw_fraction < 20'h10000) || (fcw_fraction > 20'hf0000);

    ensclk_accumulator #(
        .RESIDUE_DELAY(RESIDUE_DELAY),
        .INTEGER_RESET(FCW_RESET[23:20])
    ) accumulator (
        .clk,
        .rst_n,
        .run,
        .fcw_integer,
        .fcw_fraction,
        .div_mod,
        .ret_sel,
        .residue_ahead,
        .residue,
        .select
    );

    ensclk_cancel #(
        .K(K)
    ) cancel (
        .clk,
        .rst_n,
        .tdc_q,
        .q0(q0[CODE_BITS-1:0]),
        .e_sat,
        .g,
        .d,
        .residue_ahead,
        .residue,
        .select,
        .error,
        .saturated,
        .residue_above,
        .residue_below,
        .error_select
    );

    ensclk_lms #(
        .G_RESET(G_RESET),
        .D_RESET(D_RESET)
    ) lms (
        .clk,
        .rst_n,
        .load(!lms_enable || reload),
        .train(run),
        .g_seed,
        .d_seed,
        .mu_g,
        .mu_d,
        .freeze_g,
        .freeze_d,
        .error,
        .saturated,
        .residue_above,
        .residue_below,
        .error_select,
        .g,
        .d
    );

    ensclk_loop_filter #(
        .FINE_RESET(FINE_RESET)
    ) loop_filter (
        .clk,
        .rst_n,
        .closed,
        .acquire,
        .preset(fine_preset),
        .kp,
        .ki,
        .error,
        .fine,
        .code(fine_code)
    );

    assign coarse      = coarse_manual;
    assign div_restart = restart;

endmodule
