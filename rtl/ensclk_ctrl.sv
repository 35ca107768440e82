// ensclk loop logic

module ensclk_ctrl #(
    parameter int K = 80,
    parameter int RESIDUE_DELAY = 3,
    parameter logic [23:0] FCW_RESET = {4'd9, 20'd944767},
    parameter logic [5:0]  CONTROL_RESET = 6'b000101,
    parameter logic [6:0]  COARSE_RESET = 7'd64,
    parameter logic [6:0]  FINE_RESET = 7'd32,
    parameter logic [12:0] KP_RESET = 13'h0922,
    parameter logic [12:0] KI_RESET = 13'h1b27,
    parameter logic [7:0]  Q0_RESET = 8'd66,
    parameter logic [14:0] E_SAT_RESET = 15'd1536,
    parameter logic [7:0]  ACQUIRE_CYCLES_RESET = 8'd8,
    parameter logic [15:0] G_RESET = 16'd10240,
    parameter logic [11:0] D_RESET = 12'd0,
    parameter logic [1:0]  MU_G_RESET = 2'd3,
    parameter logic [1:0]  MU_D_RESET = 2'd0,
    parameter logic [19:0] R_NOMINAL_RESET = 20'd198541
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [K-1:0] tdc_q,
    output logic [6:0]   coarse,
    output logic [63:0]  fine,
    output logic [3:0]   div_mod,
    output logic         ret_sel,
    output logic         div_restart,
    input  logic         divclk,
    output logic         lock,
    output logic         cal_fail,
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
        TAPS    = 4'h7,
        NOMINAL = 4'h8,
        LAW_INDEX = 4'h9,
        LAW_DATA = 4'ha,
        SEQUENCE = 4'hb
    } address_t;

    logic [3:0]  fcw_integer;
    logic [19:0] fcw_fraction;
    logic        enable, open_loop, lms_enable, restart, automatic_mode, calibrate;
    logic [6:0]  coarse_manual, fine_preset;
    logic [12:0] kp, ki;
    logic [7:0]  q0;
    logic [14:0] e_sat;
    logic [7:0]  acquire_cycles;
    logic [15:0] g_seed;
    logic signed [11:0] d_seed;
    logic [1:0]  mu_g, mu_d;
    logic [19:0] r_nominal;
    logic [3:0]  law_index;
    logic        fcw_accepted, fcw_refused;

    logic               run, closed, reload;
    logic               closed_last, acquire;
    logic [9:0]         acquire_count;
    logic [19:0]        twice_fraction;
    logic               freeze_g, freeze_d;
    logic [18:0]        residue_ahead, residue;
    logic               select;
    logic signed [15:0] error;
    logic               saturated, residue_above, residue_below, error_select;
    logic [15:0]        g;
    logic signed [11:0] d;
    logic [6:0]         fine_code;

    logic [3:0]         divider_count;
    logic [3:0]         channel_integer;
    logic [19:0]        channel_fraction;
    logic [6:0]         seq_coarse, seq_preset, preset;
    logic [23:0]        seq_phi;
    logic               seq_run, seq_closed, seq_set_g, seq_gear, seq_train, seq_restart;
    logic signed [23:0] seq_offset;
    logic [12:0]        seq_kp, seq_ki, kp_used, ki_used;
    logic [15:0]        seq_g;
    logic [3:0]         seq_state;
    logic [23:0]        law_read;

    // Refuse a channel whose integer part the divider can't take, and flag it until the next channel
    assign fcw_accepted = wdata[23:20] >= 4'd5 && wdata[23:20] <= 4'd10;

    ensclk_gated_register #(.WIDTH(1)) fcw_refused_register (
        .clk, .rst_n, .load(we && addr == FCW), .value(!fcw_accepted), .q(fcw_refused));

    // Write the register bus through one clock gate a register
    ensclk_gated_register #(.WIDTH(24), .RESET(FCW_RESET)) fcw_register (
        .clk, .rst_n, .load(we && addr == FCW && fcw_accepted), .value(wdata[23:0]), .q({fcw_integer, fcw_fraction}));
    ensclk_gated_register #(.WIDTH(6), .RESET(CONTROL_RESET)) control_register (
        .clk, .rst_n, .load(we && addr == CONTROL), .value(wdata[5:0]),
        .q({calibrate, automatic_mode, restart, lms_enable, open_loop, enable}));
    ensclk_gated_register #(.WIDTH(14), .RESET({FINE_RESET, COARSE_RESET})) codes_register (
        .clk, .rst_n, .load(we && addr == CODES), .value({wdata[14:8], wdata[6:0]}), .q({fine_preset, coarse_manual}));
    ensclk_gated_register #(.WIDTH(26), .RESET({KI_RESET, KP_RESET})) gains_register (
        .clk, .rst_n, .load(we && addr == GAINS), .value({wdata[28:16], wdata[12:0]}), .q({ki, kp}));
    ensclk_gated_register #(.WIDTH(31), .RESET({ACQUIRE_CYCLES_RESET, E_SAT_RESET, Q0_RESET})) target_register (
        .clk, .rst_n, .load(we && addr == TARGET), .value(wdata[30:0]), .q({acquire_cycles, e_sat, q0}));
    ensclk_gated_register #(.WIDTH(32), .RESET({MU_D_RESET, MU_G_RESET, D_RESET, G_RESET})) lms_register (
        .clk, .rst_n, .load(we && addr == LMS), .value(wdata), .q({mu_d, mu_g, d_seed, g_seed}));
    ensclk_gated_register #(.WIDTH(20), .RESET(R_NOMINAL_RESET)) nominal_register (
        .clk, .rst_n, .load(we && addr == NOMINAL), .value(wdata[19:0]), .q(r_nominal));
    ensclk_gated_register #(.WIDTH(4)) law_index_register (
        .clk, .rst_n, .load(we && addr == LAW_INDEX), .value(wdata[3:0]), .q(law_index));

    // Read the register bus
    always_comb begin
        case (addr)
            FCW:     rdata = {8'd0, fcw_integer, fcw_fraction};
            CONTROL: rdata = {26'd0, calibrate, automatic_mode, restart, lms_enable, open_loop, enable};
            CODES:   rdata = {17'd0, fine_preset, 1'b0, coarse_manual};
            GAINS:   rdata = {3'd0, ki, 3'd0, kp};
            TARGET:  rdata = {1'b0, acquire_cycles, e_sat, q0};
            LMS:     rdata = {mu_d, mu_g, d_seed, g_seed};
            STATUS:  rdata = {error, 5'd0, fcw_refused, cal_fail, lock, saturated, fine_code};
            TAPS:    rdata = {4'd0, d, g};
            NOMINAL: rdata = {12'd0, r_nominal};
            LAW_INDEX: rdata = {28'd0, law_index};
            LAW_DATA:  rdata = {8'd0, law_read};
            SEQUENCE:  rdata = {17'd0, seq_coarse, 4'd0, seq_state};
            default: rdata = '0;
        endcase
    end

    // Reload the taps one cycle after a seed write, once the seeds hold it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reload <= 1'b0;
        else        reload <= we && (addr == LMS);
    end

    // Take the loop controls from the registers, or from the sequencer in automatic mode
    assign run    = automatic_mode ? seq_run : enable && !restart;
    assign closed = automatic_mode ? seq_closed : run && !open_loop;
    assign {channel_integer, channel_fraction} = automatic_mode ? seq_phi : {fcw_integer, fcw_fraction};
    assign preset  = automatic_mode ? seq_preset : fine_preset;
    assign kp_used = automatic_mode ? seq_kp : kp;
    assign ki_used = automatic_mode ? seq_ki : ki;

    // Count the acquisition cycles from the closing edge, and four times as many after a band switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            closed_last   <= 1'b0;
            acquire_count <= '0;
        end else begin
            closed_last <= closed;
            if (!closed)                          acquire_count <= '0;
            else if (!closed_last)                acquire_count <= 10'(acquire_cycles);
            else if (automatic_mode && seq_gear)  acquire_count <= {acquire_cycles, 2'b00};
            else if (acquire_count != '0)         acquire_count <= acquire_count - 10'd1;
        end
    end

    assign acquire = acquire_count != '0;

    // Freeze a tap whose regressor drifts inside the loop bandwidth
    assign twice_fraction = {channel_fraction[18:0], 1'b0};
    assign freeze_g = (twice_fraction < 20'h10000) || (twice_fraction > 20'hf0000);
    assign freeze_d = (channel_fraction < 20'h10000) || (channel_fraction > 20'hf0000);

    ensclk_accumulator #(
        .RESIDUE_DELAY(RESIDUE_DELAY),
        .INTEGER_RESET(FCW_RESET[23:20])
    ) accumulator (
        .clk,
        .rst_n,
        .run,
        .fcw_integer(channel_integer),
        .fcw_fraction(channel_fraction),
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
        .q0,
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
        .load(!automatic_mode && (!lms_enable || reload)),
        .set_g(automatic_mode && seq_set_g),
        .g_value(seq_g),
        .train(automatic_mode ? seq_train && lms_enable : run),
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
        .preset,
        .offset(automatic_mode ? seq_offset : 24'sd0),
        .kp(kp_used),
        .ki(ki_used),
        .error,
        .fine,
        .code(fine_code)
    );

    ensclk_divclk_count divclk_count (
        .clk,
        .rst_n,
        .divclk,
        .count(divider_count)
    );

    ensclk_sequencer #(
        .NOMINAL_CHANNEL(FCW_RESET)
    ) sequencer (
        .clk,
        .rst_n,
        .automatic_mode,
        .calibrate,
        .channel({fcw_integer, fcw_fraction}),
        .r_nominal,
        .kp_word(kp),
        .ki_word(ki),
        .g_seed,
        .law_write(we && addr == LAW_DATA),
        .law_index,
        .law_data(wdata),
        .count(divider_count),
        .fine(fine_code),
        .error,
        .saturated,
        .g,
        .coarse(seq_coarse),
        .phi(seq_phi),
        .run(seq_run),
        .closed(seq_closed),
        .preset(seq_preset),
        .offset(seq_offset),
        .kp(seq_kp),
        .ki(seq_ki),
        .set_g(seq_set_g),
        .gear(seq_gear),
        .g_value(seq_g),
        .train(seq_train),
        .restart(seq_restart),
        .lock,
        .cal_fail,
        .state(seq_state),
        .law_read
    );

    // Launch the coarse code one cycle after the sequencer, as the fine code leaves the filter
    // A band step and its integrator offset then reach the ring in the same cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) coarse <= COARSE_RESET;
        else        coarse <= automatic_mode ? seq_coarse : coarse_manual;
    end

    assign div_restart = automatic_mode ? seq_restart : restart;

endmodule
