// Start-up, channel and tracking sequencer with the DCO law

module ensclk_sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               automatic_mode,
    input  logic               calibrate,
    input  logic [23:0]        channel,
    input  logic [19:0]        r_nominal,
    input  logic [12:0]        kp_word,
    input  logic [12:0]        ki_word,
    input  logic [15:0]        g_seed,
    input  logic               law_write,
    input  logic [3:0]         law_index,
    input  logic [31:0]        law_data,
    input  logic [3:0]         count,
    input  logic [6:0]         fine,
    input  logic signed [15:0] error,
    input  logic               saturated,
    input  logic [15:0]        g,
    input  logic               freeze_g,
    output logic [6:0]         coarse,
    output logic [23:0]        phi,
    output logic               run,
    output logic               closed,
    output logic [6:0]         preset,
    output logic signed [23:0] offset,
    output logic [12:0]        kp,
    output logic [12:0]        ki,
    output logic               set_g,
    output logic               gear,
    output logic [15:0]        g_value,
    output logic               train,
    output logic               restart,
    output logic               lock,
    output logic               cal_fail,
    output logic [3:0]         state,
    output logic [23:0]        law_read
);

    typedef enum logic [3:0] {
        IDLE, START, SEARCH, GAIN, WEIGHT, TRAIN, SOLVE, ACQUIRE, TRACK, FAIL
    } state_t;

    localparam int COUNT_LAG = 4;
    localparam int SEARCH_WINDOW = 256;
    localparam int GAIN_WINDOW = 2048;
    localparam int SETTLE_CYCLES = 256;
    localparam int AVERAGE_CYCLES = 256;
    localparam int TRAIN_CYCLES = 2048;
    localparam int TRACK_WINDOW = 64;
    localparam int DIVIDE_CYCLES = 25;
    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_SATURATED = 8;
    localparam int STEP_SATURATED = 16;
    localparam int SLIP_LIMIT = 2;
    localparam int PIN_CYCLES = 16;
    localparam int CLOSE_DELAY = 3;
    localparam int ACQUIRE_LIMIT = 4000;
    localparam logic [19:0] TRAIN_FRACTION = 20'h4cccd;
    localparam int FINE_LOW = 410;
    localparam int FINE_HIGH = 3686;
    localparam int SIGMA_ONE = 4096;
    localparam int LEVEL_MAX = 64 << 6;
    localparam int DRIFT_SHIFT = 4;
    localparam int DRIFT_LIMIT = 1023;

    // Law words: r, A, w0..w6, sigma
    localparam int LAW_R = 0, LAW_A = 1, LAW_W0 = 2, LAW_SIGMA = 9;

    // Registers, each with its next value
    logic [3:0]          state_q, state_n;
    logic [3:0]          part_q, part_n;
    logic [11:0]         timer_q, timer_n;
    logic [2:0]          bit_q, bit_n, solve_bit_q, solve_bit_n;
    logic [11:0]         window_q, window_n;
    logic signed [19:0]  total_q, total_n;
    logic [15:0]         fine_total_q, fine_total_n;
    logic [6:0]          code_q, code_n;
    logic [23:0]         target_q, target_n;
    logic                forced_q, forced_n;
    logic [6:0]          forced_code_q, forced_code_n, forced_preset_q, forced_preset_n;
    logic [3:0]          after_q, after_n;
    logic [3:0]          resume_q, resume_n;
    logic [23:0]         rho_q, rho_n;
    logic [25:0]         units_q, units_n;
    logic signed [27:0]  remainder_q, remainder_n;
    logic [15:0]         scale_q, scale_n;
    logic [6:0]          search_coarse_q, search_coarse_n;
    logic [15:0]         count_high_q, count_high_n, count_low_q, count_low_n;
    logic signed [24:0]  base_q, base_n;
    logic [12:0]         level_a_q, level_a_n;
    logic signed [13:0]  guess_q, guess_n;
    logic                calibrated_q, calibrated_n;
    logic [6:0]          code_a_q, code_a_n, code_b_q, code_b_n;
    logic [25:0]         units_start_q, units_start_n;
    logic [15:0]         g_start_q, g_start_n, g_reference_q, g_reference_n;
    logic [23:0]         scale_word_q, scale_word_n;
    logic [11:0]         error_limit_q, error_limit_n;
    logic [6:0]          lock_count_q, lock_count_n;
    logic [4:0]          saturated_count_q, saturated_count_n;
    logic signed [6:0]   walked_q, walked_n;
    logic signed [5:0]   pinned_q, pinned_n;
    logic [3:0]          windows_q, windows_n;
    logic                first_window_q, first_window_n;
    logic [1:0]          pending_q, pending_n;
    logic [12:0]         sample_q, sample_n;
    logic signed [14:0]  sample_before_q, sample_before_n;
    logic signed [10:0]  drift_q, drift_n;
    logic signed [13:0]  predicted_q, predicted_n;
    logic [13:0]         sigma_used_q, sigma_used_n;
    logic                calibrate_last_q, calibrate_last_n;
    logic [23:0]         point_phi_q, point_phi_n;
    logic signed [25:0]  point_units_q, point_units_n;
    logic                point_valid_q, point_valid_n, negative_q, negative_n;
    logic [4:0]          wait_q, wait_n;
    logic signed [61:0]  product_q, held_q, held_n;
    logic signed [25:0]  settled_q, settled_n;
    logic [12:0]         kp_hold_q, kp_hold_n, ki_hold_q, ki_hold_n;
    logic                multiply_start;
    logic signed [35:0]  multiplicand;
    logic signed [25:0]  multiplier;

    logic [6:0]          coarse_n, preset_n;
    logic [23:0]         phi_n;
    logic                run_n, closed_n, set_g_n, gear_n, train_n, restart_n, lock_n, cal_fail_n;
    logic signed [23:0]  offset_n;
    logic signed [23:0]  offset_held;
    logic                offset_applied;
    logic [12:0]         kp_n, ki_n;
    logic [15:0]         g_value_n;

    logic [23:0]         law_q [10];
    logic [23:0]         law_n [10];
    logic [9:0]          law_load;

    logic                divide_start;
    logic [47:0]         numerator, denominator;
    logic [23:0]         quotient;

    ensclk_divide divider (
        .clk,
        .rst_n,
        .start(divide_start),
        .numerator,
        .denominator,
        .quotient
    );

    // Two-term gain helpers
    function automatic int unsigned top_bit(input logic [47:0] value);
        top_bit = 0;
        for (int i = 0; i < 48; i++) if (value[i]) top_bit = i;
    endfunction

    function automatic logic signed [47:0] gain_value(input logic [12:0] word);
        logic signed [47:0] first, second;
        first  = word[5] ? (48'sd1 <<< 32) >>> word[4:0] : 48'sd0;
        second = word[11] ? (48'sd1 <<< 32) >>> word[10:6] : 48'sd0;
        return word[12] && word[11] ? first - second : first + second;
    endfunction

    function automatic int unsigned nearest_power(input logic [47:0] value);
        int unsigned power;
        power = top_bit(value);
        if ((value << 1) > (48'd3 << power)) power++;
        return power;
    endfunction

    function automatic logic [12:0] encode_gain(input logic signed [47:0] value);
        logic [47:0] rest_a, rest_b, error_a, error_b, error, power_first;
        int unsigned top, second_a, second_b, first, second;
        int          shift0, shift1;
        logic        subtract;
        logic [12:0] word;

        if (value <= 0) return 13'd0;
        top = top_bit(value);
        if (top > 32) top = 32;

        // Add a second term below the first, or take it from the power above
        rest_a = value > (48'sd1 <<< top) ? value - (48'sd1 <<< top) : (48'sd1 <<< top) - value;
        rest_b = value > (48'sd1 <<< (top + 1)) ? value - (48'sd1 <<< (top + 1)) : (48'sd1 <<< (top + 1)) - value;
        second_a = rest_a == 0 ? 0 : nearest_power(rest_a);
        second_b = rest_b == 0 ? 0 : nearest_power(rest_b);
        error_a = rest_a == 0 ? 48'd0 : (rest_a > (48'd1 << second_a) ? rest_a - (48'd1 << second_a) : (48'd1 << second_a) - rest_a);
        error_b = rest_b == 0 ? 48'd0 : (rest_b > (48'd1 << second_b) ? rest_b - (48'd1 << second_b) : (48'd1 << second_b) - rest_b);
        subtract = error_b < error_a;
        first  = subtract ? top + 1 : top;
        second = subtract ? second_b : second_a;
        error  = subtract ? error_b : error_a;
        power_first = subtract ? rest_b : rest_a;

        // Drop a term that falls below the field
        shift0 = 32 - int'(first);
        shift1 = 32 - int'(second);
        word = (shift0 >= 0 && shift0 <= 31) ? {7'd0, 1'b1, 5'(shift0)} : 13'd0;
        if (error != power_first && shift1 >= 0 && shift1 <= 31)
            word = word | {subtract, 1'b1, 5'(shift1), 6'd0};
        return word;
    endfunction

    function automatic int law_width(input int index);
        case (index)
            LAW_R:     return 20;
            LAW_A:     return 18;
            LAW_SIGMA: return 14;
            default:   return index < 7 ? 11 + index : 18;
        endcase
    endfunction

    function automatic logic [23:0] law_cut(input int index, input logic signed [63:0] value);
        return 24'(value) & ((24'd1 << law_width(index)) - 24'd1);
    endfunction

    function automatic logic signed [63:0] law_word(input int index, input logic [23:0] value);
        if (index == LAW_A) return 64'(signed'(value[17:0]));
        return 64'(value);
    endfunction

    // Repeated steps
    `define START_SOLVE(CHANNEL, AFTER, FORCED, CODE, PRESET) \
        begin \
            state_n = SOLVE; part_n = 4'd0; timer_n = 12'(DIVIDE_CYCLES); \
            target_n = CHANNEL; after_n = AFTER; forced_n = FORCED; \
            forced_code_n = CODE; forced_preset_n = PRESET; \
            divide_start = 1'b1; numerator = 48'd1 << 40; denominator = 48'(CHANNEL); \
            lock_n = 1'b0; drift_n = '0; \
        end

    `define START_WINDOW(CODE, PRESET, LENGTH) \
        begin \
            coarse_n = CODE; phi_n = 24'd5 << 20; run_n = 1'b1; closed_n = 1'b0; \
            preset_n = PRESET; train_n = 1'b0; \
            timer_n = '0; total_n = '0; window_n = 12'(LENGTH); \
        end

    `define FAIL \
        begin \
            state_n = FAIL; cal_fail_n = 1'b1; lock_n = 1'b0; closed_n = 1'b0; run_n = 1'b1; \
            restart_n = 1'b0; train_n = 1'b0; \
        end

    `define WEIGHT_COUNT \
        begin \
            code_a_n = ((search_coarse_n >> (bit_n + 3'd1)) << (bit_n + 3'd1)) | ((7'd1 << bit_n) - 7'd1); \
            code_b_n = ((search_coarse_n >> (bit_n + 3'd1)) << (bit_n + 3'd1)) | (7'd1 << bit_n); \
            part_n = 4'd0; \
            `START_WINDOW(code_a_n, 7'd56, SEARCH_WINDOW) \
        end

    `define MULTIPLY(A, B) \
        begin \
            multiply_start = 1'b1; \
            multiplicand = 36'(A); \
            multiplier = 26'(B); \
        end

    `define BEGIN_CALIBRATION \
        begin \
            state_n = START; part_n = '0; timer_n = 12'(DIVIDE_CYCLES); bit_n = '0; \
            coarse_n = 7'd64; phi_n = 24'd5 << 20; run_n = 1'b0; closed_n = 1'b0; preset_n = 7'd32; \
            kp_n = '0; ki_n = '0; g_value_n = 16'd256; train_n = 1'b0; restart_n = 1'b0; \
            lock_n = 1'b0; cal_fail_n = 1'b0; \
            calibrated_n = 1'b0; \
            point_valid_n = 1'b0; \
            `STORE(LAW_SIGMA, SIGMA_ONE) \
            divide_start = 1'b1; \
            numerator = 48'd1 << 40; \
            denominator = 48'(channel); \
        end

    `define STORE(INDEX, VALUE) \
        begin \
            law_n[INDEX] = law_cut(INDEX, VALUE); \
            law_load[INDEX] = 1'b1; \
        end

    always_comb begin
        logic                counted;
        logic signed [63:0]  product, sum, step, jump, level, units, band, r, spread;
        logic [6:0]          trial, new_code, band_preset;
        logic [27:0]         channel_count;
        logic signed [7:0]   direction, band_step;

        // Hold every register by default
        state_n = state_q; part_n = part_q; timer_n = timer_q; bit_n = bit_q; solve_bit_n = solve_bit_q;
        window_n = window_q; total_n = total_q; fine_total_n = fine_total_q; code_n = code_q;
        target_n = target_q; forced_n = forced_q; forced_code_n = forced_code_q;
        forced_preset_n = forced_preset_q; after_n = after_q; resume_n = resume_q; rho_n = rho_q;
        units_n = units_q; remainder_n = remainder_q; scale_n = scale_q; search_coarse_n = search_coarse_q;
        count_high_n = count_high_q; count_low_n = count_low_q; base_n = base_q; level_a_n = level_a_q;
        guess_n = guess_q; calibrated_n = calibrated_q; code_a_n = code_a_q; code_b_n = code_b_q;
        units_start_n = units_start_q; g_start_n = g_start_q; g_reference_n = g_reference_q;
        scale_word_n = scale_word_q; error_limit_n = error_limit_q; lock_count_n = lock_count_q;
        saturated_count_n = saturated_count_q; walked_n = walked_q; pinned_n = pinned_q; windows_n = windows_q;
        first_window_n = first_window_q; pending_n = pending_q; sample_n = sample_q;
        sample_before_n = sample_before_q; predicted_n = predicted_q; sigma_used_n = sigma_used_q;
        drift_n = drift_q;
        point_phi_n = point_phi_q; point_units_n = point_units_q; point_valid_n = point_valid_q;
        negative_n = negative_q;
        wait_n = wait_q; held_n = held_q; settled_n = settled_q; kp_hold_n = kp_hold_q; ki_hold_n = ki_hold_q;
        multiply_start = 1'b0; multiplicand = '0; multiplier = '0;
        coarse_n = coarse; phi_n = phi; run_n = run; closed_n = closed; preset_n = preset;
        kp_n = kp; ki_n = ki; g_value_n = g_value; train_n = train; restart_n = restart;
        lock_n = lock; cal_fail_n = cal_fail;
        for (int i = 0; i < 10; i++) law_n[i] = law_q[i];
        law_load = '0;
        divide_start = 1'b0;
        numerator = '0;
        denominator = '0;
        counted = 1'b0;
        product = '0; sum = '0; step = '0; jump = '0; level = '0; units = '0; band = '0; r = '0; spread = '0;
        trial = '0; new_code = '0; band_preset = '0; channel_count = '0; direction = '0; band_step = '0;

        // Clear the pulses
        offset_n = '0;
        set_g_n = 1'b0;
        gear_n = 1'b0;
        calibrate_last_n = calibrate;

        if (!automatic_mode) begin
            // Idle on the registers
            state_n = IDLE; part_n = '0; timer_n = '0; bit_n = '0;
            coarse_n = 7'd64; phi_n = 24'd5 << 20; run_n = 1'b0; closed_n = 1'b0; preset_n = 7'd32;
            kp_n = '0; ki_n = '0; g_value_n = 16'd256; train_n = 1'b0; restart_n = 1'b0;
            lock_n = 1'b0; cal_fail_n = 1'b0;

            // Take law words from the bus
            if (law_write && law_index < 4'd10) `STORE(law_index, law_word(int'(law_index), law_data[23:0]))

        end else if (calibrate && !calibrate_last_q) begin
            // Start a cold calibration
            `BEGIN_CALIBRATION

        end else begin
            case (state_q)
                START, TRAIN: begin
                    // Find the gain scale and error limit, at the design point in START and at the trained g in TRAIN
                    if (part_q == 4'd0) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            if (state_q == START) `MULTIPLY(quotient, r_nominal)
                            else `MULTIPLY(target_q, g)
                            part_n = 4'd1;
                        end
                    end else if (part_q == 4'd1) begin
                        if (state_q == START) begin
                            units_start_n = 26'(product_q >>> 18);
                            `MULTIPLY(channel, g_seed)
                        end else begin
                            g_reference_n = 16'(product_q >>> 24);
                            `MULTIPLY(units_start_q, g_reference_n)
                        end
                        part_n = 4'd2;
                    end else if (part_q == 4'd2) begin
                        if (state_q == START) begin
                            g_start_n = 16'(product_q >>> 24);
                            g_reference_n = g_start_n;
                            numerator = 48'd1 << 32;
                            denominator = 48'(units_start_q);
                        end else begin
                            numerator = 48'(g_start_q) << 32;
                            denominator = 48'(product_q);
                        end
                        divide_start = 1'b1;
                        part_n = 4'd3;
                        timer_n = 12'(DIVIDE_CYCLES);
                    end else begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            scale_word_n = quotient;
                            error_limit_n = 12'((32'(g_reference_q) * 32'd41) >> 11);
                            if (state_q == START) begin
                                state_n = SEARCH; bit_n = 3'd6; code_n = '0;
                                `START_WINDOW(7'd64, 7'd32, SEARCH_WINDOW)
                            end else begin
                                `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                            end
                        end
                    end
                end

                SEARCH: begin
                    // Keep a bit while the band stays at or above the channel
                    if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 20'(count);
                    timer_n = timer_q + 12'd1;
                    if (timer_n == 12'(COUNT_LAG) + window_q) begin
                        trial = code_q | (7'd1 << bit_q);
                        if ((64'(total_n) * 64'd5) << 12 >= 64'(channel)) code_n = trial;
                        if (bit_q != '0) begin
                            bit_n = bit_q - 3'd1;
                            `START_WINDOW(code_n | (7'd1 << bit_n), 7'd32, SEARCH_WINDOW)
                        end else begin
                            search_coarse_n = code_n;
                            state_n = GAIN; part_n = '0;
                            `START_WINDOW(code_n, 7'd8, GAIN_WINDOW)
                        end
                    end
                end

                GAIN: begin
                    // Count at fine codes 8 and 56, then divide for r and the base
                    if (part_q <= 4'd1) begin
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 20'(count);
                        timer_n = timer_q + 12'd1;
                        counted = timer_n == 12'(COUNT_LAG) + window_q;
                    end
                    if (part_q == 4'd0 && counted) begin
                        count_high_n = 16'(total_n);
                        part_n = 4'd1;
                        `START_WINDOW(search_coarse_q, 7'd56, GAIN_WINDOW)
                    end else if (part_q == 4'd1 && counted) begin
                        count_low_n = 16'(total_n);
                        if (count_high_q <= count_low_n) begin
                            `FAIL
                        end else begin
                            `MULTIPLY(count_high_q, count_low_n)
                            part_n = 4'd4;
                        end
                    end else if (part_q == 4'd4) begin
                        divide_start = 1'b1;
                        numerator = 48'(product_q * 62'sd15);
                        denominator = 48'(64'd8 * 64'(count_high_q - count_low_q));
                        part_n = 4'd2;
                        timer_n = 12'(DIVIDE_CYCLES);
                    end else if (part_q == 4'd2 || part_q == 4'd3) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0 && part_q == 4'd2) begin
                            `STORE(LAW_R, 64'(quotient))
                            divide_start = 1'b1;
                            numerator = 48'(64'd3072 * 64'(count_low_q));
                            denominator = 48'(count_high_q - count_low_q);
                            part_n = 4'd3;
                            timer_n = 12'(DIVIDE_CYCLES);
                        end else if (timer_n == '0) begin
                            base_n = 25'(signed'({1'b0, quotient}) - 25'sd512);
                            if (64'(law_n[LAW_R]) < 64'(r_nominal >> 1) || 64'(law_n[LAW_R]) > 64'(r_nominal) << 1) begin
                                `FAIL
                            end else begin
                                state_n = WEIGHT; bit_n = '0; guess_n = 14'sd2048;
                                `WEIGHT_COUNT
                            end
                        end
                    end
                end

                WEIGHT: begin
                    if (part_q == 4'd0) begin
                        // Lock on the lower code near fine code 56
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 20'(count);
                        timer_n = timer_q + 12'd1;
                        if (timer_n == 12'(COUNT_LAG) + window_q) begin
                            channel_count = 28'(total_n) * 28'd20480;
                            if (channel_count[27:20] >= 8'd5 && channel_count[27:20] <= 8'd10) begin
                                `START_SOLVE(channel_count[23:0], WEIGHT, 1'b1, code_a_q, 7'd56)
                                resume_n = 4'd1;
                            end else begin
                                // Count both codes where the divider can't follow the band
                                part_n = 4'd3;
                                `START_WINDOW(code_a_q, 7'd56, GAIN_WINDOW)
                            end
                        end
                    end else if (part_q == 4'd3 || part_q == 4'd4) begin
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 20'(count);
                        timer_n = timer_q + 12'd1;
                        if (timer_n == 12'(COUNT_LAG) + window_q) begin
                            if (part_q == 4'd3) begin
                                count_high_n = 16'(total_n);
                                part_n = 4'd4;
                                `START_WINDOW(code_b_q, 7'd56, GAIN_WINDOW)
                            end else begin
                                count_low_n = 16'(total_n);
                                `MULTIPLY(count_high_q > count_low_n ? 16'(count_high_q - count_low_n) : 16'd0, law_q[LAW_R])
                                part_n = 4'd6;
                            end
                        end
                    end else if (part_q == 4'd6) begin
                        held_n = product_q <<< 13;
                        `MULTIPLY(count_high_q, count_low_q)
                        part_n = 4'd7;
                    end else if (part_q == 4'd7) begin
                        divide_start = 1'b1;
                        numerator = 48'(held_q);
                        denominator = 48'(product_q * 62'sd5);
                        part_n = 4'd5;
                        timer_n = 12'(DIVIDE_CYCLES);
                    end else if (part_q == 4'd5) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            step = 64'(quotient);
                            counted = 1'b1;
                        end
                    end else begin
                        // Settle, then average the fine code
                        timer_n = timer_q + 12'd1;
                        if (timer_n > 12'(SETTLE_CYCLES)) total_n = total_q + 20'(fine);
                        if (timer_n >= 12'(SETTLE_CYCLES + AVERAGE_CYCLES)) begin
                            level = 64'(total_n) >>> 2;
                            timer_n = '0;
                            total_n = '0;
                            if (part_q == 4'd1) begin
                                level_a_n = 13'(level);
                                coarse_n = code_b_q;
                                offset_n = -(24'(guess_q) <<< 10);
                                part_n = 4'd2;
                            end else begin
                                step = 64'(level_a_q) - level;
                                counted = 1'b1;
                            end
                        end
                    end

                    if (counted) begin
                        // Store weight i from its step over the lower bits, then go on
                        sum = '0;
                        for (int i = 0; i < 7; i++) if (i < int'(bit_q)) sum = sum + 64'(law_n[LAW_W0 + i]);
                        `STORE(LAW_W0 + int'(bit_q), step + sum)
                        guess_n = step < -64'sd4096 ? -14'sd4096 : step > 64'sd4096 ? 14'sd4096 : 14'(step);
                        if (bit_q < 3'd6) begin
                            bit_n = bit_q + 3'd1;
                            `WEIGHT_COUNT
                        end else begin
                            // Refer the base to coarse code 0 and train on a safe fraction
                            sum = '0;
                            for (int i = 0; i < 7; i++) if (search_coarse_q[i]) sum = sum + 64'(law_n[LAW_W0 + i]);
                            `STORE(LAW_A, 64'(base_q) - sum)
                            calibrated_n = 1'b1;
                            `START_SOLVE({channel[23:20], TRAIN_FRACTION}, TRAIN, 1'b0, 7'd0, 7'd32)
                        end
                    end
                end

                SOLVE: begin
                    if (part_q == 4'd0) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            rho_n = quotient;
                            `MULTIPLY(quotient, law_q[LAW_R])
                            part_n = 4'd1;
                        end
                    end else if (part_q == 4'd1) begin
                        units_n = 26'(product_q >>> 18);
                        remainder_n = 28'(64'(units_n) - law_word(LAW_A, law_q[LAW_A]) - 64'sd1024);
                        `MULTIPLY(units_n, scale_word_q)
                        part_n = 4'd2;
                    end else if (part_q == 4'd2) begin
                        product = product_q >>> 20;
                        scale_n = product > 64'hffff ? 16'hffff : 16'(product);
                        code_n = '0; solve_bit_n = 3'd6;
                        `MULTIPLY(law_q[LAW_W0 + 6], law_q[LAW_SIGMA])
                        part_n = 4'd3;
                    end else if (part_q == 4'd3) begin
                        // Take each coarse bit that still fits, from the top
                        product = product_q >>> 12;
                        if (64'(remainder_q) >= product) begin
                            code_n = code_q | (7'd1 << solve_bit_q);
                            remainder_n = 28'(64'(remainder_q) - product);
                        end
                        if (solve_bit_q != '0) begin
                            solve_bit_n = solve_bit_q - 3'd1;
                            `MULTIPLY(law_q[LAW_W0 + int'(solve_bit_n)], law_q[LAW_SIGMA])
                        end else begin
                            `MULTIPLY(gain_value(kp_word), scale_q)
                            part_n = 4'd4;
                        end
                    end else if (part_q == 4'd4) begin
                        kp_hold_n = encode_gain(48'(product_q >>> 12));
                        `MULTIPLY(gain_value(ki_word), scale_q)
                        part_n = 4'd5;
                    end else if (part_q == 4'd5) begin
                        ki_hold_n = encode_gain(48'(product_q >>> 12));
                        `MULTIPLY(rho_q, g_reference_q)
                        part_n = 4'd6;
                    end else if (part_q == 4'd6) begin
                        // Preset the codes and gains, and restart the divider
                        level = 64'(remainder_q) + 64'sd1024;
                        if (forced_q) begin
                            coarse_n = forced_code_q;
                            preset_n = forced_preset_q;
                        end else begin
                            coarse_n = code_q;
                            product = (level + 64'sd32) >>> 6;
                            preset_n = product < 0 ? 7'd0 : product > 64 ? 7'd64 : 7'(product);
                        end
                        phi_n = target_q; run_n = 1'b0; closed_n = 1'b0; restart_n = 1'b1; train_n = 1'b0;
                        kp_n = kp_hold_q;
                        ki_n = ki_hold_q;
                        set_g_n = 1'b1;
                        product = product_q >>> 16;
                        g_value_n = product < 256 ? 16'd256 : product > 65535 ? 16'hffff : 16'(product);
                        if (!forced_q && (level < 0 || level > LEVEL_MAX)) begin
                            `FAIL
                        end else begin
                            part_n = 4'd7;
                            timer_n = 12'(CLOSE_DELAY);
                        end
                    end else if (part_q == 4'd7) begin
                        restart_n = 1'b0;
                        run_n = 1'b1;
                        part_n = 4'd8;
                    end else begin
                        // Close the loop once the first feedback code is read
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            closed_n = 1'b1;
                            lock_count_n = '0; saturated_count_n = '0; walked_n = '0; pinned_n = '0;
                            state_n = after_q; total_n = '0;
                            if (after_q == WEIGHT) begin
                                part_n = resume_q;
                            end else if (after_q == TRAIN) begin
                                part_n = '0;
                                timer_n = 12'(TRAIN_CYCLES);
                                train_n = 1'b1;
                            end else begin
                                train_n = 1'b1;
                                part_n = '0;
                            end
                        end
                    end
                end

                ACQUIRE, TRACK: begin
                    if (channel != target_q) begin
                        `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                    end else begin
                        // Count good and saturated codes
                        saturated_count_n = saturated ? (saturated_count_q == 5'd31 ? 5'd31 : saturated_count_q + 5'd1) : 5'd0;
                        if (!saturated && (error < 0 ? -32'(error) : 32'(error)) < 32'(error_limit_q))
                            lock_count_n = lock_count_q == 7'(LOCK_CYCLES) ? lock_count_q : lock_count_q + 7'd1;
                        else
                            lock_count_n = '0;

                        if (state_q == ACQUIRE) begin
                            // Count slipped cycles and cycles with the fine code held at an end
                            total_n = total_q + 20'(count) - 20'sd1;
                            if (fine == 7'd64)
                                pinned_n = pinned_q < 0 ? 6'sd1 : pinned_q == 6'(PIN_CYCLES) ? pinned_q : pinned_q + 6'sd1;
                            else if (fine == 7'd0)
                                pinned_n = pinned_q > 0 ? -6'sd1 : pinned_q == -6'(PIN_CYCLES) ? pinned_q : pinned_q - 6'sd1;
                            else
                                pinned_n = '0;

                            // Step one band toward the channel when the law picked the wrong one
                            if (total_n <= -20'(SLIP_LIMIT) || pinned_n <= -6'(PIN_CYCLES)) band_step = -8'sd1;
                            else if (total_n >= 20'(SLIP_LIMIT) || pinned_n >= 6'(PIN_CYCLES)) band_step = 8'sd1;
                            new_code = coarse + 7'(band_step);
                            if ((band_step < 0 && coarse != 7'd0) || (band_step > 0 && coarse != 7'd127)) begin
                                sum = '0;
                                for (int i = 0; i < 7; i++) begin
                                    if (new_code[i] && !coarse[i]) sum = sum + 64'(law_q[LAW_W0 + i]);
                                    else if (coarse[i] && !new_code[i]) sum = sum - 64'(law_q[LAW_W0 + i]);
                                end
                                level = (band_step > 0 ? 64'sd64 : 64'sd0) - ((sum + 64'sd32) >>> 6);
                                band_preset = level < 0 ? 7'd0 : level > 64 ? 7'd64 : 7'(level);
                                `START_SOLVE(channel, ACQUIRE, 1'b1, new_code, band_preset)
                            end else begin
                                // Walk the fine code out of a long saturation, then take the walk back
                                if (saturated_count_n >= 5'(STEP_SATURATED)) begin
                                    direction = error > 0 ? -8'sd1 : 8'sd1;
                                    product = 64'(walked_q) + 64'(direction);
                                    walked_n = product < -63 ? -7'sd63 : product > 63 ? 7'sd63 : 7'(product);
                                    offset_n = 24'(direction) <<< 16;
                                end else if (!saturated && walked_q != '0) begin
                                    offset_n = -(24'(walked_q) <<< 16);
                                    walked_n = '0;
                                end
                                if (lock_count_n == 7'(LOCK_CYCLES)) begin
                                    lock_n = 1'b1;
                                    state_n = TRACK; part_n = '0; timer_n = '0; total_n = '0; fine_total_n = '0;
                                    windows_n = '0; wait_n = '0; pending_n = '0; first_window_n = 1'b1; drift_n = '0;
                                end else begin
                                    // Calibrate again when the law no longer finds lock
                                    timer_n = timer_q + 12'd1;
                                    if (timer_n == 12'(ACQUIRE_LIMIT)) `BEGIN_CALIBRATION
                                end
                            end
                        end else if (saturated_count_n >= 5'(LOSS_SATURATED)) begin
                            `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                        end else begin
                            timer_n = timer_q + 12'd1;
                            total_n = total_q + 20'(count) - 20'sd1;
                            fine_total_n = fine_total_q + 16'(fine);

                            // Step the tracking updates, one product a cycle
                            if (wait_q != '0) begin
                                // Finish a scale, g or base update that is dividing
                                wait_n = wait_q - 5'd1;
                                if (wait_n == '0) begin
                                    if (part_q == 4'd1) begin
                                        product = quotient < 24'(SIGMA_ONE >> 1) ? 64'(SIGMA_ONE >> 1) :
                                                  quotient > 24'(SIGMA_ONE << 1) ? 64'(SIGMA_ONE << 1) : 64'(quotient);
                                        `STORE(LAW_SIGMA, product)
                                    end else if (part_q == 4'd2) begin
                                        set_g_n = 1'b1;
                                        g_value_n = quotient < 24'd256 ? 16'd256 : quotient > 24'hffff ? 16'hffff : 16'(quotient);
                                    end else if (part_q == 4'd3) begin
                                        `STORE(LAW_A, negative_q ? -64'(quotient) : 64'(quotient))
                                    end
                                    part_n = '0;
                                end
                            end else if (part_q == 4'd4) begin
                                divide_start = 1'b1;
                                numerator = 48'(product_q);
                                denominator = 48'(predicted_q < 0 ? -64'(predicted_q) : 64'(predicted_q));
                                part_n = 4'd1;
                                wait_n = 5'(DIVIDE_CYCLES);
                            end else if (part_q == 4'd5) begin
                                product = product_q >>> 12;
                                predicted_n = product < -64'sd4096 ? -14'sd4096 : product > 64'sd4096 ? 14'sd4096 : 14'(product);
                                coarse_n = sample_q < 13'(FINE_LOW) ? coarse - 7'd1 : coarse + 7'd1;
                                offset_n = -(24'(predicted_n) <<< 10);
                                sigma_used_n = 14'(law_q[LAW_SIGMA]);
                                pending_n = 2'd2;
                                gear_n = 1'b1;
                                part_n = '0;
                            end else if (part_q == 4'd6) begin
                                settled_n = 26'((product_q >>> 12) + 62'(sample_q));
                                spread = 64'(point_phi_q) - 64'(target_q);
                                if (point_valid_q && (spread < 0 ? -spread : spread) > 64'(target_q >> 2)) begin
                                    // Solve A from this period and a well-separated one
                                    `MULTIPLY(settled_n, target_q)
                                    part_n = 4'd7;
                                end else begin
                                    // Follow temperature with r alone on this channel
                                    `MULTIPLY(law_word(LAW_A, law_q[LAW_A]) + 64'(settled_n), target_q)
                                    part_n = 4'd9;
                                end
                            end else if (part_q == 4'd7) begin
                                held_n = product_q;
                                `MULTIPLY(point_units_q, point_phi_q)
                                part_n = 4'd8;
                            end else if (part_q == 4'd8) begin
                                sum = 64'(held_q) - 64'(product_q);
                                spread = 64'(point_phi_q) - 64'(target_q);
                                negative_n = (sum < 0) != (spread < 0);
                                divide_start = 1'b1;
                                numerator = 48'(sum < 0 ? -sum : sum);
                                denominator = 48'(spread < 0 ? -spread : spread);
                                point_phi_n = target_q;
                                point_units_n = settled_q;
                                point_valid_n = 1'b1;
                                part_n = 4'd3;
                                wait_n = 5'(DIVIDE_CYCLES);
                            end else if (part_q == 4'd9) begin
                                r = 64'(law_cut(LAW_R, product_q >>> 22));
                                point_phi_n = target_q;
                                point_units_n = settled_q;
                                point_valid_n = 1'b1;
                                if (freeze_g && law_q[LAW_R] != '0) begin
                                    held_n = 62'(r);
                                    `MULTIPLY(g, r)
                                    part_n = 4'd10;
                                end else begin
                                    `STORE(LAW_R, r)
                                    part_n = '0;
                                end
                            end else if (part_q == 4'd10) begin
                                divide_start = 1'b1;
                                numerator = 48'(product_q);
                                denominator = 48'(law_q[LAW_R]);
                                `STORE(LAW_R, 64'(held_q))
                                part_n = 4'd2;
                                wait_n = 5'(DIVIDE_CYCLES);
                            end

                            if (timer_n >= 12'(TRACK_WINDOW)) begin
                                // Check that every reference cycle saw one divclk edge, to one in 1,024
                                windows_n = windows_q + 4'd1;
                                if (windows_n == '0 && (total_n > 1 || total_n < -1)) begin
                                    `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                                end else begin
                                    if (windows_n == '0) total_n = '0;
                                    level = 64'(fine_total_n);
                                    timer_n = '0;
                                    fine_total_n = '0;
                                    sample_n = 13'(level);

                                    if (first_window_q) begin
                                        // Take a first level before the slope means anything
                                        first_window_n = 1'b0;
                                    end else if (pending_q == 2'd2) begin
                                        // Skip the window the step settles in, keeping the level that the slope would have reached
                                        sample_before_n = 15'(3 * 64'(sample_q) - 2 * 64'(sample_before_q));
                                        pending_n = 2'd1;
                                    end else if (pending_q == 2'd1) begin
                                        // Learn the scale from the settled jump, net of the slope
                                        jump = -(level - 64'(sample_before_q));
                                        pending_n = 2'd0;
                                        if ((jump > 0 && predicted_n > 0) || (jump < 0 && predicted_n < 0)) begin
                                            `MULTIPLY(sigma_used_n, jump < 0 ? -jump : jump)
                                            part_n = 4'd4;
                                        end
                                    end else begin
                                        // Feed the fine level's slope forward to the integrator
                                        step = level - 64'(sample_q);
                                        drift_n = step < -DRIFT_LIMIT ? -11'sd1023 : step > DRIFT_LIMIT ? 11'sd1023 : 11'(step);
                                        if ((level < FINE_LOW && coarse_n != '0) || (level > FINE_HIGH && coarse_n != 7'd127)) begin
                                            // Step one band and offset the integrator by the predicted step
                                            new_code = level < FINE_LOW ? coarse_n - 7'd1 : coarse_n + 7'd1;
                                            sum = '0;
                                            for (int i = 0; i < 7; i++) begin
                                                if (new_code[i] && !coarse_n[i]) sum = sum + 64'(law_n[LAW_W0 + i]);
                                                else if (coarse_n[i] && !new_code[i]) sum = sum - 64'(law_n[LAW_W0 + i]);
                                            end
                                            `MULTIPLY(sum, law_n[LAW_SIGMA])
                                            sample_before_n = 15'(sample_q);
                                            part_n = 4'd5;
                                        end else begin
                                            band = '0;
                                            for (int i = 0; i < 7; i++) if (coarse_n[i]) band = band + 64'(law_n[LAW_W0 + i]);
                                            `MULTIPLY(band, law_n[LAW_SIGMA])
                                            part_n = 4'd6;
                                        end
                                    end
                                end
                            end
                        end
                    end
                end

                FAIL: begin
                    if (calibrated_q && channel != target_q) begin
                        cal_fail_n = 1'b0;
                        `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                    end
                end

                default: ;
            endcase
        end
    end

    `undef START_SOLVE
    `undef START_WINDOW
    `undef FAIL
    `undef WEIGHT_COUNT
    `undef STORE
    `undef MULTIPLY
    `undef BEGIN_CALIBRATION

    // Clock the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= IDLE; part_q <= '0; timer_q <= '0; bit_q <= '0;
            total_q <= '0; fine_total_q <= '0; code_q <= '0;
            lock_count_q <= '0; saturated_count_q <= '0; walked_q <= '0; pinned_q <= '0; windows_q <= '0;
            first_window_q <= 1'b0; pending_q <= '0; calibrated_q <= 1'b0; calibrate_last_q <= 1'b0;
            wait_q <= '0;
            offset_applied <= 1'b0; set_g <= 1'b0; gear <= 1'b0; run <= 1'b0; closed <= 1'b0; train <= 1'b0; restart <= 1'b0;
            lock <= 1'b0; cal_fail <= 1'b0; coarse <= 7'd64;
        end else begin
            state_q <= state_n; part_q <= part_n; timer_q <= timer_n; bit_q <= bit_n;
            total_q <= total_n; fine_total_q <= fine_total_n; code_q <= code_n;
            lock_count_q <= lock_count_n; saturated_count_q <= saturated_count_n; walked_q <= walked_n;
            pinned_q <= pinned_n;
            windows_q <= windows_n; first_window_q <= first_window_n; pending_q <= pending_n;
            calibrated_q <= calibrated_n; calibrate_last_q <= calibrate_last_n;
            wait_q <= wait_n;
            offset_applied <= offset_n != '0; set_g <= set_g_n; gear <= gear_n; run <= run_n; closed <= closed_n; train <= train_n;
            restart <= restart_n; lock <= lock_n; cal_fail <= cal_fail_n; coarse <= coarse_n;
        end
    end

    // Hold the integrator offset behind a gate and apply it for one cycle
    // The offset is zero in all but the cycle of a switch, so only its flag runs free.
    ensclk_gated_register #(.WIDTH(24)) offset_register (
        .clk, .rst_n, .load(offset_n != '0), .value(offset_n), .q(offset_held));

    // Add the drift of the fine level while tracking, so that a temperature ramp needs no standing error
    ensclk_gated_register #(.WIDTH(11)) drift_register (
        .clk, .rst_n, .load(drift_n != drift_q), .value(drift_n), .q(drift_q));

    assign offset = (offset_applied ? offset_held : '0) + (state_q == TRACK ? 24'(drift_q) <<< DRIFT_SHIFT : '0);

    // Keep rarely written words behind clock gates
    ensclk_gated_register #(.WIDTH(3)) solve_bit_register (
        .clk, .rst_n, .load(solve_bit_n != solve_bit_q), .value(solve_bit_n), .q(solve_bit_q));
    ensclk_gated_register #(.WIDTH(12)) window_register (
        .clk, .rst_n, .load(window_n != window_q), .value(window_n), .q(window_q));
    ensclk_gated_register #(.WIDTH(1)) forced_register (
        .clk, .rst_n, .load(forced_n != forced_q), .value(forced_n), .q(forced_q));
    ensclk_gated_register #(.WIDTH(4)) after_register (
        .clk, .rst_n, .load(after_n != after_q), .value(after_n), .q(after_q));
    ensclk_gated_register #(.WIDTH(4)) resume_register (
        .clk, .rst_n, .load(resume_n != resume_q), .value(resume_n), .q(resume_q));
    ensclk_gated_register #(.WIDTH(28)) remainder_register (
        .clk, .rst_n, .load(remainder_n != remainder_q), .value(remainder_n), .q(remainder_q));
    // Share one multiplier between every step, its product read at the next edge
    ensclk_gated_register #(.WIDTH(62)) product_register (
        .clk, .rst_n, .load(multiply_start), .value(62'(multiplicand) * 62'(multiplier)), .q(product_q));
    ensclk_gated_register #(.WIDTH(62)) held_register (
        .clk, .rst_n, .load(held_n != held_q), .value(held_n), .q(held_q));
    ensclk_gated_register #(.WIDTH(26)) settled_register (
        .clk, .rst_n, .load(settled_n != settled_q), .value(settled_n), .q(settled_q));
    ensclk_gated_register #(.WIDTH(26)) gain_hold_register (
        .clk, .rst_n, .load({kp_hold_n, ki_hold_n} != {kp_hold_q, ki_hold_q}), .value({kp_hold_n, ki_hold_n}),
        .q({kp_hold_q, ki_hold_q}));
    ensclk_gated_register #(.WIDTH(24)) point_phi_register (
        .clk, .rst_n, .load(point_phi_n != point_phi_q), .value(point_phi_n), .q(point_phi_q));
    ensclk_gated_register #(.WIDTH(26)) point_units_register (
        .clk, .rst_n, .load(point_units_n != point_units_q), .value(point_units_n), .q(point_units_q));
    ensclk_gated_register #(.WIDTH(2)) point_flags_register (
        .clk, .rst_n, .load({point_valid_n, negative_n} != {point_valid_q, negative_q}),
        .value({point_valid_n, negative_n}), .q({point_valid_q, negative_q}));
    ensclk_gated_register #(.WIDTH(24)) target_register (
        .clk, .rst_n, .load(target_n != target_q), .value(target_n), .q(target_q));
    ensclk_gated_register #(.WIDTH(7)) forced_code_register (
        .clk, .rst_n, .load(forced_code_n != forced_code_q), .value(forced_code_n), .q(forced_code_q));
    ensclk_gated_register #(.WIDTH(7)) forced_preset_register (
        .clk, .rst_n, .load(forced_preset_n != forced_preset_q), .value(forced_preset_n), .q(forced_preset_q));
    ensclk_gated_register #(.WIDTH(24)) rho_register (
        .clk, .rst_n, .load(rho_n != rho_q), .value(rho_n), .q(rho_q));
    ensclk_gated_register #(.WIDTH(26)) units_register (
        .clk, .rst_n, .load(units_n != units_q), .value(units_n), .q(units_q));
    ensclk_gated_register #(.WIDTH(16)) scale_register (
        .clk, .rst_n, .load(scale_n != scale_q), .value(scale_n), .q(scale_q));
    ensclk_gated_register #(.WIDTH(7)) search_coarse_register (
        .clk, .rst_n, .load(search_coarse_n != search_coarse_q), .value(search_coarse_n), .q(search_coarse_q));
    ensclk_gated_register #(.WIDTH(16)) count_high_register (
        .clk, .rst_n, .load(count_high_n != count_high_q), .value(count_high_n), .q(count_high_q));
    ensclk_gated_register #(.WIDTH(16)) count_low_register (
        .clk, .rst_n, .load(count_low_n != count_low_q), .value(count_low_n), .q(count_low_q));
    ensclk_gated_register #(.WIDTH(25)) base_register (
        .clk, .rst_n, .load(base_n != base_q), .value(base_n), .q(base_q));
    ensclk_gated_register #(.WIDTH(13)) level_a_register (
        .clk, .rst_n, .load(level_a_n != level_a_q), .value(level_a_n), .q(level_a_q));
    ensclk_gated_register #(.WIDTH(14)) guess_register (
        .clk, .rst_n, .load(guess_n != guess_q), .value(guess_n), .q(guess_q));
    ensclk_gated_register #(.WIDTH(7)) code_a_register (
        .clk, .rst_n, .load(code_a_n != code_a_q), .value(code_a_n), .q(code_a_q));
    ensclk_gated_register #(.WIDTH(7)) code_b_register (
        .clk, .rst_n, .load(code_b_n != code_b_q), .value(code_b_n), .q(code_b_q));
    ensclk_gated_register #(.WIDTH(26)) units_start_register (
        .clk, .rst_n, .load(units_start_n != units_start_q), .value(units_start_n), .q(units_start_q));
    ensclk_gated_register #(.WIDTH(16)) g_start_register (
        .clk, .rst_n, .load(g_start_n != g_start_q), .value(g_start_n), .q(g_start_q));
    ensclk_gated_register #(.WIDTH(16)) g_reference_register (
        .clk, .rst_n, .load(g_reference_n != g_reference_q), .value(g_reference_n), .q(g_reference_q));
    ensclk_gated_register #(.WIDTH(24)) scale_word_register (
        .clk, .rst_n, .load(scale_word_n != scale_word_q), .value(scale_word_n), .q(scale_word_q));
    ensclk_gated_register #(.WIDTH(12)) error_limit_register (
        .clk, .rst_n, .load(error_limit_n != error_limit_q), .value(error_limit_n), .q(error_limit_q));
    ensclk_gated_register #(.WIDTH(13)) sample_register (
        .clk, .rst_n, .load(sample_n != sample_q), .value(sample_n), .q(sample_q));
    ensclk_gated_register #(.WIDTH(15)) sample_before_register (
        .clk, .rst_n, .load(sample_before_n != sample_before_q), .value(sample_before_n), .q(sample_before_q));
    ensclk_gated_register #(.WIDTH(14)) predicted_register (
        .clk, .rst_n, .load(predicted_n != predicted_q), .value(predicted_n), .q(predicted_q));
    ensclk_gated_register #(.WIDTH(14)) sigma_used_register (
        .clk, .rst_n, .load(sigma_used_n != sigma_used_q), .value(sigma_used_n), .q(sigma_used_q));

    ensclk_gated_register #(.WIDTH(24), .RESET(24'd5 << 20)) phi_register (
        .clk, .rst_n, .load(phi_n != phi), .value(phi_n), .q(phi));
    ensclk_gated_register #(.WIDTH(7), .RESET(7'd32)) preset_register (
        .clk, .rst_n, .load(preset_n != preset), .value(preset_n), .q(preset));
    ensclk_gated_register #(.WIDTH(13), .RESET('0)) kp_register (
        .clk, .rst_n, .load(kp_n != kp), .value(kp_n), .q(kp));
    ensclk_gated_register #(.WIDTH(13), .RESET('0)) ki_register (
        .clk, .rst_n, .load(ki_n != ki), .value(ki_n), .q(ki));
    ensclk_gated_register #(.WIDTH(16), .RESET(16'd256)) g_register (
        .clk, .rst_n, .load(g_value_n != g_value), .value(g_value_n), .q(g_value));

    // Hold the law in gated words, written at calibration and by the tracking updates
    for (genvar i = 0; i < 10; i++) begin : law_words
        ensclk_gated_register #(.WIDTH(24), .RESET(i == LAW_SIGMA ? 24'(SIGMA_ONE) : 24'd0)) word (
            .clk, .rst_n, .load(law_load[i]), .value(law_n[i]), .q(law_q[i]));
    end

    assign state    = state_q;
    assign law_read = law_index < 4'd10 ? law_q[law_index] : 24'd0;

endmodule
