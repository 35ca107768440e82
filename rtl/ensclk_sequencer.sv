// Start-up, channel and tracking sequencer with the DCO law

module ensclk_sequencer #(
    // Channel of the register gains, the nominal fine-bank gain and the g seed
    parameter logic [23:0] NOMINAL_CHANNEL = {4'd9, 20'd944767}
) (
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
    localparam logic [19:0] TRAIN_FRACTION = 20'd316000;
    localparam int FINE_LOW = 410;
    localparam int FINE_HIGH = 3686;
    localparam int SIGMA_ONE = 4096;
    localparam int LEVEL_MAX = 64 << 6;
    localparam int DRIFT_SHIFT = 4;
    localparam int DRIFT_LIMIT = 1023;

    // Law words: r, A, w0..w6, sigma
    localparam int LAW_R = 0, LAW_A = 1, LAW_W0 = 2, LAW_SIGMA = 9;

    // Tracking parts that sum the weights of a band step and of the present band
    localparam logic [3:0] SUM_STEP = 4'd11, SUM_BAND = 4'd12;

    // Tracking part that scales the settled jump of a band switch by sigma
    localparam logic [3:0] LEARN = 4'd13;

    // Words of one part of the sequence, sharing a register with the other parts
    typedef struct packed {
        logic [23:0]        target;
        logic signed [27:0] remainder;
        logic [15:0]        scale;
        logic [12:0]        kp_hold, ki_hold;
        logic [2:0]         solve_bit;
        logic               forced;
        logic [6:0]         forced_code, forced_preset;
        logic [3:0]         after, resume;
        logic               keep_divider;
    } solve_words_t;

    typedef struct packed {
        logic [12:0]        sample;
        logic signed [14:0] sample_before;
        logic signed [13:0] predicted;
        logic signed [25:0] settled;
        logic signed [50:0] held;
        logic               negative;
        logic               spare;
    } track_words_t;

    typedef struct packed {
        logic [15:0]        count_high, count_low;
        logic [12:0]        level_a;
        logic [75:0]        spare;
    } count_words_t;

    typedef union packed {
        solve_words_t solution;
        track_words_t tracking;
        count_words_t counting;
    } scratch_t;

    // Words kept through the solves of a calibration, or between two tracked channels
    typedef struct packed {
        logic [25:0]        units_start;
        logic [15:0]        g_start;
        logic [6:0]         search_coarse;
        logic signed [13:0] guess;
    } calibration_words_t;

    typedef struct packed {
        logic [23:0]        phi;
        logic signed [25:0] units;
        logic [12:0]        spare;
    } point_words_t;

    typedef union packed {
        calibration_words_t calibration;
        point_words_t       point;
    } kept_t;

    // Counters of acquisition and of tracking, which never run at once
    typedef struct packed {
        logic [6:0]         lock_count;
        logic signed [6:0]  walked;
        logic signed [5:0]  pinned;
    } acquire_counters_t;

    typedef struct packed {
        logic [3:0]         windows;
        logic               first_window;
        logic [1:0]         pending;
        logic [4:0]         wait_count;
        logic [7:0]         spare;
    } track_counters_t;

    typedef union packed {
        acquire_counters_t acquiring;
        track_counters_t   tracking;
    } counters_t;

    // Registers, each with its next value
    logic [3:0]          state_q, state_n;
    logic [3:0]          part_q, part_n;
    logic [11:0]         timer_q, timer_n;
    logic [2:0]          bit_q, bit_n;
    logic                long_window_q, long_window_n;
    logic signed [15:0]  total_q, total_n;
    logic [12:0]         fine_total_q, fine_total_n;
    logic [6:0]          code_q, code_n;
    logic [23:0]         target;
    logic                calibrated_q, calibrated_n;
    logic [15:0]         g_reference_q, g_reference_n;
    logic [23:0]         scale_word_q, scale_word_n;
    logic [11:0]         error_limit;
    logic [4:0]          saturated_count_q, saturated_count_n;
    counters_t           counters_q, counters_n;
    logic signed [10:0]  drift_q, drift_n;
    logic                calibrate_last_q, calibrate_last_n;
    logic                point_valid_q, point_valid_n;
    logic signed [50:0]  product_q;
    scratch_t            scratch_q, scratch_n;
    kept_t               kept_q, kept_n;
    logic                multiply_start;
    logic signed [35:0]  multiplicand;
    logic signed [25:0]  multiplier;

    // Load strobes of the gated words
    logic                scratch_load, kept_load, reference_load, drift_load, offset_load;
    logic                point_load, outputs_load;

    logic [6:0]          coarse_n, preset_n;
    logic [23:0]         phi_n;
    logic                run_n, closed_n, set_g_n, gear_n, train_n, restart_n, lock_n, cal_fail_n;
    logic signed [13:0]  offset_n, offset_held;
    logic                walk_n, walk_held;
    logic [6:0]          code_a, code_b;
    logic                offset_applied;
    logic [12:0]         kp_n, ki_n;

    logic [23:0]         law_q [10];
    logic [23:0]         law_n [10];
    logic [9:0]          law_load;

    logic [11:0]         window_length;
    logic                divide_start;
    logic [47:0]         numerator, denominator;
    logic [23:0]         quotient;

    ensclk_divide divider (
        .clk,
        .rst_n,
        .start(divide_start),
        .numerator,
        .denominator,
        .divisor(product_q[41:0]),
        .quotient
    );

    assign window_length = long_window_q ? 12'(GAIN_WINDOW) : 12'(SEARCH_WINDOW);

    // Take the solve's own channel while solving, and the channel that the loop runs on after it
    assign target = state_q == SOLVE ? scratch_q.solution.target : phi;

    // Derive the lock window from g and the codes of a weight count from the searched band
    assign error_limit = 12'((32'(g_reference_q) * 32'd41) >> 11);
    assign code_a = lower_code(kept_q.calibration.search_coarse, bit_q);
    assign code_b = lower_code(kept_q.calibration.search_coarse, bit_q) + 7'd1;

    // Lower code of bit i, its lower bits all set under the searched band's upper bits
    function automatic logic [6:0] lower_code(input logic [6:0] search, input logic [2:0] index);
        return ((search >> (index + 3'd1)) << (index + 3'd1)) | ((7'd1 << index) - 7'd1);
    endfunction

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
            scratch_n.solution.target = CHANNEL; scratch_n.solution.after = AFTER; scratch_n.solution.forced = FORCED; \
            scratch_n.solution.forced_code = CODE; scratch_n.solution.forced_preset = PRESET; \
            scratch_n.solution.keep_divider = 1'b0; \
            divide_start = 1'b1; numerator = 48'd1 << 40; denominator = 48'(CHANNEL); \
            lock_n = 1'b0; drift_n = '0; \
            scratch_load = 1'b1; drift_load = 1'b1; \
        end

    `define START_WINDOW(CODE, PRESET, LENGTH) \
        begin \
            coarse_n = CODE; phi_n = 24'd5 << 20; run_n = 1'b1; closed_n = 1'b0; \
            preset_n = PRESET; train_n = 1'b0; outputs_load = 1'b1; \
            timer_n = '0; total_n = '0; long_window_n = LENGTH == GAIN_WINDOW; \
        end

    `define FAIL \
        begin \
            state_n = FAIL; cal_fail_n = 1'b1; lock_n = 1'b0; closed_n = 1'b0; run_n = 1'b1; \
            restart_n = 1'b0; train_n = 1'b0; \
        end

    `define WEIGHT_COUNT \
        begin \
            part_n = 4'd0; \
            `START_WINDOW(lower_code(kept_n.calibration.search_coarse, bit_n), 7'd56, SEARCH_WINDOW) \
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
            kp_n = '0; ki_n = '0; train_n = 1'b0; restart_n = 1'b0; \
            lock_n = 1'b0; cal_fail_n = 1'b0; \
            calibrated_n = 1'b0; \
            point_valid_n = 1'b0; \
            outputs_load = 1'b1; point_load = 1'b1; \
            `STORE(LAW_SIGMA, SIGMA_ONE) \
            divide_start = 1'b1; \
            numerator = 48'd1 << 40; \
            denominator = 48'(NOMINAL_CHANNEL); \
        end

    `define STORE(INDEX, VALUE) \
        begin \
            law_n[INDEX] = law_cut(INDEX, VALUE); \
            law_load[INDEX] = 1'b1; \
        end

    always_comb begin
        logic                counted;
        logic signed [63:0]  product, sum, step, jump, level, units, r, spread;
        logic [6:0]          trial, new_code, band_preset;
        logic [27:0]         channel_count;
        logic signed [7:0]   direction, band_step;
        logic                band_kept;

        // Hold every register by default
        state_n = state_q; part_n = part_q; timer_n = timer_q; bit_n = bit_q;
        long_window_n = long_window_q; total_n = total_q; fine_total_n = fine_total_q; code_n = code_q;
        calibrated_n = calibrated_q; g_reference_n = g_reference_q;
        scale_word_n = scale_word_q; saturated_count_n = saturated_count_q; counters_n = counters_q;
        drift_n = drift_q; point_valid_n = point_valid_q;
        scratch_n = scratch_q; kept_n = kept_q;
        multiply_start = 1'b0; multiplicand = '0; multiplier = '0;
        coarse_n = coarse; phi_n = phi; run_n = run; closed_n = closed; preset_n = preset;
        kp_n = kp; ki_n = ki; train_n = train; restart_n = restart;
        lock_n = lock; cal_fail_n = cal_fail;
        scratch_load = 1'b0; kept_load = 1'b0; reference_load = 1'b0; drift_load = 1'b0;
        offset_load = 1'b0; point_load = 1'b0; outputs_load = 1'b0;
        for (int i = 0; i < 10; i++) law_n[i] = law_q[i];
        law_load = '0;
        divide_start = 1'b0;
        numerator = '0;
        denominator = '0;
        counted = 1'b0;
        product = '0; sum = '0; step = '0; jump = '0; level = '0; units = '0; r = '0; spread = '0;
        trial = '0; new_code = '0; band_preset = '0; channel_count = '0; direction = '0; band_step = '0; band_kept = 1'b0;

        // Clear the pulses
        offset_n = '0;
        walk_n = 1'b0;
        set_g_n = 1'b0;
        gear_n = 1'b0;
        calibrate_last_n = calibrate;

        if (!automatic_mode) begin
            // Idle on the registers
            state_n = IDLE; part_n = '0; timer_n = '0; bit_n = '0;
            coarse_n = 7'd64; phi_n = 24'd5 << 20; run_n = 1'b0; closed_n = 1'b0; preset_n = 7'd32;
            kp_n = '0; ki_n = '0; train_n = 1'b0; restart_n = 1'b0;
            lock_n = 1'b0; cal_fail_n = 1'b0;
            outputs_load = state_q != IDLE;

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
                            else `MULTIPLY(target, g)
                            part_n = 4'd1;
                        end
                    end else if (part_q == 4'd1) begin
                        if (state_q == START) begin
                            kept_n.calibration.units_start = 26'(product_q >>> 18);
                            kept_load = 1'b1;
                            `MULTIPLY(NOMINAL_CHANNEL, g_seed)
                        end else begin
                            g_reference_n = 16'(product_q >>> 24);
                            reference_load = 1'b1;
                            `MULTIPLY(kept_q.calibration.units_start, g_reference_n)
                        end
                        part_n = 4'd2;
                    end else if (part_q == 4'd2) begin
                        if (state_q == START) begin
                            kept_n.calibration.g_start = 16'(product_q >>> 24);
                            kept_load = 1'b1;
                            g_reference_n = kept_n.calibration.g_start;
                            reference_load = 1'b1;
                            numerator = 48'd1 << 32;
                            denominator = 48'(kept_q.calibration.units_start);
                        end else begin
                            numerator = 48'(kept_q.calibration.g_start) << 32;
                            denominator = 48'(product_q);
                        end
                        divide_start = 1'b1;
                        part_n = 4'd3;
                        timer_n = 12'(DIVIDE_CYCLES);
                    end else begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            scale_word_n = quotient;
                            reference_load = 1'b1;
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
                    if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 16'(count);
                    timer_n = timer_q + 12'd1;
                    if (timer_n == 12'(COUNT_LAG) + window_length) begin
                        trial = code_q | (7'd1 << bit_q);
                        if ((64'(total_n) * 64'd5) << 12 >= 64'(channel)) code_n = trial;
                        if (bit_q != '0) begin
                            bit_n = bit_q - 3'd1;
                            `START_WINDOW(code_n | (7'd1 << bit_n), 7'd32, SEARCH_WINDOW)
                        end else begin
                            kept_n.calibration.search_coarse = code_n;
                            kept_load = 1'b1;
                            state_n = GAIN; part_n = '0;
                            `START_WINDOW(code_n, 7'd8, GAIN_WINDOW)
                        end
                    end
                end

                GAIN: begin
                    // Count at fine codes 8 and 56, then divide for r and the base
                    if (part_q <= 4'd1) begin
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 16'(count);
                        timer_n = timer_q + 12'd1;
                        counted = timer_n == 12'(COUNT_LAG) + window_length;
                    end
                    if (part_q == 4'd0 && counted) begin
                        scratch_n.counting.count_high = 16'(total_n);
                        scratch_load = 1'b1;
                        part_n = 4'd1;
                        `START_WINDOW(kept_q.calibration.search_coarse, 7'd56, GAIN_WINDOW)
                    end else if (part_q == 4'd1 && counted) begin
                        scratch_n.counting.count_low = 16'(total_n);
                        scratch_load = 1'b1;
                        if (scratch_q.counting.count_high <= scratch_n.counting.count_low) begin
                            `FAIL
                        end else begin
                            `MULTIPLY(scratch_q.counting.count_high, scratch_n.counting.count_low)
                            part_n = 4'd4;
                        end
                    end else if (part_q == 4'd4) begin
                        divide_start = 1'b1;
                        numerator = 48'(product_q * 62'sd15);
                        denominator = 48'(64'd8 * 64'(scratch_q.counting.count_high - scratch_q.counting.count_low));
                        part_n = 4'd2;
                        timer_n = 12'(DIVIDE_CYCLES);
                    end else if (part_q == 4'd2 || part_q == 4'd3) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0 && part_q == 4'd2) begin
                            `STORE(LAW_R, 64'(quotient))
                            divide_start = 1'b1;
                            numerator = 48'(64'd3072 * 64'(scratch_q.counting.count_low));
                            denominator = 48'(scratch_q.counting.count_high - scratch_q.counting.count_low);
                            part_n = 4'd3;
                            timer_n = 12'(DIVIDE_CYCLES);
                        end else if (timer_n == '0) begin
                            `STORE(LAW_A, 64'(quotient) - 64'sd512)
                            if (64'(law_n[LAW_R]) < 64'(r_nominal >> 1) || 64'(law_n[LAW_R]) > 64'(r_nominal) << 1) begin
                                `FAIL
                            end else begin
                                state_n = WEIGHT; bit_n = '0; kept_n.calibration.guess = 14'sd2048;
                                kept_load = 1'b1;
                                `WEIGHT_COUNT
                            end
                        end
                    end
                end

                WEIGHT: begin
                    if (part_q == 4'd0) begin
                        // Lock on the lower code near fine code 56
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 16'(count);
                        timer_n = timer_q + 12'd1;
                        if (timer_n == 12'(COUNT_LAG) + window_length) begin
                            channel_count = 28'(total_n) * 28'd20480;
                            if (channel_count[27:20] >= 8'd5 && channel_count[27:20] <= 8'd10) begin
                                `START_SOLVE(channel_count[23:0], WEIGHT, 1'b1, code_a, 7'd56)
                                scratch_n.solution.resume = 4'd1;
                                scratch_load = 1'b1;
                            end else begin
                                // Count both codes where the divider can't follow the band
                                part_n = 4'd3;
                                `START_WINDOW(code_a, 7'd56, GAIN_WINDOW)
                            end
                        end
                    end else if (part_q == 4'd3 || part_q == 4'd4) begin
                        if (timer_q >= 12'(COUNT_LAG)) total_n = total_q + 16'(count);
                        timer_n = timer_q + 12'd1;
                        if (timer_n == 12'(COUNT_LAG) + window_length) begin
                            if (part_q == 4'd3) begin
                                scratch_n.counting.count_high = 16'(total_n);
                                scratch_load = 1'b1;
                                part_n = 4'd4;
                                `START_WINDOW(code_b, 7'd56, GAIN_WINDOW)
                            end else begin
                                scratch_n.counting.count_low = 16'(total_n);
                                scratch_load = 1'b1;
                                `MULTIPLY(scratch_q.counting.count_high, scratch_n.counting.count_low)
                                part_n = 4'd6;
                            end
                        end
                    end else if (part_q == 4'd6) begin
                        // Keep the product of the counts in place of the counts
                        {scratch_n.counting.count_high, scratch_n.counting.count_low} = 32'(product_q);
                        scratch_load = 1'b1;
                        `MULTIPLY(scratch_q.counting.count_high > scratch_q.counting.count_low ?
                                  16'(scratch_q.counting.count_high - scratch_q.counting.count_low) : 16'd0, law_q[LAW_R])
                        part_n = 4'd7;
                    end else if (part_q == 4'd7) begin
                        divide_start = 1'b1;
                        numerator = 48'(product_q <<< 13);
                        denominator = 48'(64'({scratch_q.counting.count_high, scratch_q.counting.count_low}) * 64'd5);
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
                        if (timer_n > 12'(SETTLE_CYCLES)) total_n = total_q + 16'(fine);
                        if (timer_n >= 12'(SETTLE_CYCLES + AVERAGE_CYCLES)) begin
                            level = 64'(total_n) >>> 2;
                            timer_n = '0;
                            total_n = '0;
                            if (part_q == 4'd1) begin
                                scratch_n.counting.level_a = 13'(level);
                                scratch_load = 1'b1;
                                coarse_n = code_b;
                                offset_n = -kept_q.calibration.guess;
                                offset_load = 1'b1;
                                part_n = 4'd2;
                            end else begin
                                step = 64'(scratch_q.counting.level_a) - level;
                                counted = 1'b1;
                            end
                        end
                    end

                    if (counted) begin
                        // Store weight i from its step over the lower bits, then go on
                        sum = '0;
                        for (int i = 0; i < 7; i++) if (i < int'(bit_q)) sum = sum + 64'(law_n[LAW_W0 + i]);
                        `STORE(LAW_W0 + int'(bit_q), step + sum)
                        kept_n.calibration.guess = step < -64'sd4096 ? -14'sd4096 : step > 64'sd4096 ? 14'sd4096 : 14'(step);
                        kept_load = 1'b1;
                        if (bit_q < 3'd6) begin
                            bit_n = bit_q + 3'd1;
                            `WEIGHT_COUNT
                        end else begin
                            // Refer the base to coarse code 0 and train on a safe fraction
                            sum = '0;
                            trial = kept_q.calibration.search_coarse;
                            for (int i = 0; i < 7; i++) if (trial[i]) sum = sum + 64'(law_n[LAW_W0 + i]);
                            `STORE(LAW_A, law_word(LAW_A, law_q[LAW_A]) - sum)
                            calibrated_n = 1'b1;
                            `START_SOLVE({channel[23:20] == 4'd10 ? 4'd9 : channel[23:20], TRAIN_FRACTION}, TRAIN, 1'b0, 7'd0, 7'd32)
                        end
                    end
                end

                SOLVE: begin
                    if (part_q == 4'd0) begin
                        timer_n = timer_q - 12'd1;
                        if (timer_n == '0) begin
                            `MULTIPLY(quotient, law_q[LAW_R])
                            part_n = 4'd1;
                        end
                    end else if (part_q == 4'd1) begin
                        units = 64'(unsigned'(26'(product_q >>> 18)));
                        scratch_n.solution.remainder = 28'(units - law_word(LAW_A, law_q[LAW_A]) - 64'sd1024);
                        scratch_load = 1'b1;
                        `MULTIPLY(units, scale_word_q)
                        part_n = 4'd2;
                    end else if (part_q == 4'd2) begin
                        product = product_q >>> 20;
                        scratch_n.solution.scale = product > 64'hffff ? 16'hffff : 16'(product);
                        code_n = '0; scratch_n.solution.solve_bit = 3'd6;
                        scratch_load = 1'b1;
                        `MULTIPLY(law_q[LAW_W0 + 6], law_q[LAW_SIGMA])
                        part_n = 4'd3;
                    end else if (part_q == 4'd3) begin
                        // Take each coarse bit that still fits, from the top
                        product = product_q >>> 12;
                        if (64'(scratch_q.solution.remainder) >= product) begin
                            code_n = code_q | (7'd1 << scratch_q.solution.solve_bit);
                            scratch_n.solution.remainder = 28'(64'(scratch_q.solution.remainder) - product);
                            scratch_load = 1'b1;
                        end
                        if (scratch_q.solution.solve_bit != '0) begin
                            scratch_n.solution.solve_bit = scratch_q.solution.solve_bit - 3'd1;
                            scratch_load = 1'b1;
                            `MULTIPLY(law_q[LAW_W0 + int'(scratch_n.solution.solve_bit)], law_q[LAW_SIGMA])
                        end else begin
                            `MULTIPLY(gain_value(kp_word), scratch_q.solution.scale)
                            part_n = 4'd4;
                        end
                    end else if (part_q == 4'd4) begin
                        scratch_n.solution.kp_hold = encode_gain(48'(product_q >>> 12));
                        scratch_load = 1'b1;
                        `MULTIPLY(gain_value(ki_word), scratch_q.solution.scale)
                        part_n = 4'd5;
                    end else if (part_q == 4'd5) begin
                        scratch_n.solution.ki_hold = encode_gain(48'(product_q >>> 12));
                        scratch_load = 1'b1;
                        `MULTIPLY(quotient, g_reference_q)
                        part_n = 4'd6;
                    end else if (part_q == 4'd6) begin
                        // Preset the codes and gains, and restart the divider on a new channel
                        level = 64'(scratch_q.solution.remainder) + 64'sd1024;
                        if (scratch_q.solution.forced) begin
                            coarse_n = scratch_q.solution.forced_code;
                            preset_n = scratch_q.solution.forced_preset;
                        end else begin
                            coarse_n = code_q;
                            product = (level + 64'sd32) >>> 6;
                            preset_n = product < 0 ? 7'd0 : product > 64 ? 7'd64 : 7'(product);
                        end
                        // A band step on a pinned fine code keeps the divider counting, since the phase is slewing toward
                        // the line and a restart would land it anew. After slips the phase means nothing, so it restarts
                        band_kept = scratch_q.solution.forced && scratch_q.solution.after == ACQUIRE && scratch_q.solution.keep_divider;
                        phi_n = scratch_q.solution.target; run_n = band_kept; closed_n = 1'b0; restart_n = !band_kept; train_n = 1'b0;
                        kp_n = scratch_q.solution.kp_hold;
                        ki_n = scratch_q.solution.ki_hold;
                        set_g_n = 1'b1;
                        outputs_load = 1'b1;
                        if (!scratch_q.solution.forced && (level < 0 || level > LEVEL_MAX)) begin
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
                            counters_n.acquiring.lock_count = '0; saturated_count_n = '0; counters_n.acquiring.walked = '0; counters_n.acquiring.pinned = '0;
                            state_n = scratch_q.solution.after; total_n = '0;
                            if (scratch_q.solution.after == WEIGHT) begin
                                part_n = scratch_q.solution.resume;
                            end else if (scratch_q.solution.after == TRAIN) begin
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
                    if (channel != target) begin
                        `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                    end else begin
                        // Count good and saturated codes
                        saturated_count_n = saturated ? (saturated_count_q == 5'd31 ? 5'd31 : saturated_count_q + 5'd1) : 5'd0;
                        if (state_q == ACQUIRE) begin
                            if (!saturated && (error < 0 ? -32'(error) : 32'(error)) < 32'(error_limit))
                                counters_n.acquiring.lock_count = counters_q.acquiring.lock_count == 7'(LOCK_CYCLES) ? counters_q.acquiring.lock_count : counters_q.acquiring.lock_count + 7'd1;
                            else
                                counters_n.acquiring.lock_count = '0;

                            // Count slipped cycles and cycles with the fine code held at an end
                            total_n = total_q + 16'(count) - 16'sd1;
                            if (fine == 7'd64)
                                counters_n.acquiring.pinned = counters_q.acquiring.pinned < 0 ? 6'sd1 : counters_q.acquiring.pinned == 6'(PIN_CYCLES) ? counters_q.acquiring.pinned : counters_q.acquiring.pinned + 6'sd1;
                            else if (fine == 7'd0)
                                counters_n.acquiring.pinned = counters_q.acquiring.pinned > 0 ? -6'sd1 : counters_q.acquiring.pinned == -6'(PIN_CYCLES) ? counters_q.acquiring.pinned : counters_q.acquiring.pinned - 6'sd1;
                            else
                                counters_n.acquiring.pinned = '0;

                            // Step one band toward the channel when the law picked the wrong one
                            if (total_n <= -16'(SLIP_LIMIT) || counters_n.acquiring.pinned <= -6'(PIN_CYCLES)) band_step = -8'sd1;
                            else if (total_n >= 16'(SLIP_LIMIT) || counters_n.acquiring.pinned >= 6'(PIN_CYCLES)) band_step = 8'sd1;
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
                                scratch_n.solution.keep_divider = total_n > -16'(SLIP_LIMIT) && total_n < 16'(SLIP_LIMIT);

                                // Keep the channel's divide, gains and g product, since only the band changes
                                divide_start = 1'b0;
                                part_n = 4'd6;
                                `MULTIPLY(quotient, g_reference_q)
                            end else begin
                                // Walk the fine code out of a long saturation, then take the walk back
                                if (saturated_count_n >= 5'(STEP_SATURATED)) begin
                                    direction = error > 0 ? -8'sd1 : 8'sd1;
                                    product = 64'(counters_q.acquiring.walked) + 64'(direction);
                                    counters_n.acquiring.walked = product < -63 ? -7'sd63 : product > 63 ? 7'sd63 : 7'(product);
                                    offset_n = 14'(direction);
                                    walk_n = 1'b1;
                                    offset_load = 1'b1;
                                end else if (!saturated && counters_q.acquiring.walked != '0) begin
                                    offset_n = -14'(counters_q.acquiring.walked);
                                    walk_n = 1'b1;
                                    offset_load = 1'b1;
                                    counters_n.acquiring.walked = '0;
                                end
                                if (counters_n.acquiring.lock_count == 7'(LOCK_CYCLES)) begin
                                    lock_n = 1'b1;
                                    state_n = TRACK; part_n = '0; timer_n = '0; total_n = '0; fine_total_n = '0;
                                    counters_n.tracking.windows = '0; counters_n.tracking.wait_count = '0; counters_n.tracking.pending = '0; counters_n.tracking.first_window = 1'b1; drift_n = '0;
                                    drift_load = 1'b1;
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
                            total_n = total_q + 16'(count) - 16'sd1;
                            fine_total_n = fine_total_q + 13'(fine);

                            // Step the tracking updates, one product a cycle
                            if (counters_q.tracking.wait_count != '0) begin
                                // Finish a scale or base update that is dividing
                                counters_n.tracking.wait_count = counters_q.tracking.wait_count - 5'd1;
                                if (counters_n.tracking.wait_count == '0) begin
                                    if (part_q == 4'd1) begin
                                        product = quotient < 24'(SIGMA_ONE >> 1) ? 64'(SIGMA_ONE >> 1) :
                                                  quotient > 24'(SIGMA_ONE << 1) ? 64'(SIGMA_ONE << 1) : 64'(quotient);
                                        `STORE(LAW_SIGMA, product)
                                    end else if (part_q == 4'd3) begin
                                        `STORE(LAW_A, scratch_q.tracking.negative ? -64'(quotient) : 64'(quotient))
                                    end
                                    part_n = '0;
                                end
                            end else if (part_q == LEARN) begin
                                `MULTIPLY(law_q[LAW_SIGMA], scratch_q.tracking.held)
                                part_n = 4'd4;
                            end else if (part_q == 4'd4) begin
                                divide_start = 1'b1;
                                numerator = 48'(product_q);
                                denominator = 48'(scratch_q.tracking.predicted < 0 ? -64'(scratch_q.tracking.predicted) : 64'(scratch_q.tracking.predicted));
                                part_n = 4'd1;
                                counters_n.tracking.wait_count = 5'(DIVIDE_CYCLES);
                            end else if (part_q == SUM_STEP || part_q == SUM_BAND) begin
                                // Add one weight a cycle, then scale the sum by sigma
                                new_code = scratch_q.tracking.sample < 13'(FINE_LOW) ? coarse - 7'd1 : coarse + 7'd1;
                                if (bit_q == 3'd7) begin
                                    `MULTIPLY(scratch_q.tracking.held, law_q[LAW_SIGMA])
                                    part_n = part_q == SUM_STEP ? 4'd5 : 4'd6;
                                end else begin
                                    sum = 64'(scratch_q.tracking.held);
                                    if (part_q == SUM_BAND && coarse[bit_q]) sum = sum + 64'(law_q[LAW_W0 + int'(bit_q)]);
                                    if (part_q == SUM_STEP && new_code[bit_q] && !coarse[bit_q])
                                        sum = sum + 64'(law_q[LAW_W0 + int'(bit_q)]);
                                    if (part_q == SUM_STEP && coarse[bit_q] && !new_code[bit_q])
                                        sum = sum - 64'(law_q[LAW_W0 + int'(bit_q)]);
                                    scratch_n.tracking.held = 51'(sum);
                                    scratch_load = 1'b1;
                                    bit_n = bit_q + 3'd1;
                                end
                            end else if (part_q == 4'd5) begin
                                product = product_q >>> 12;
                                scratch_n.tracking.predicted = product < -64'sd4096 ? -14'sd4096 : product > 64'sd4096 ? 14'sd4096 : 14'(product);
                                scratch_load = 1'b1;
                                coarse_n = scratch_q.tracking.sample < 13'(FINE_LOW) ? coarse - 7'd1 : coarse + 7'd1;
                                offset_n = -scratch_n.tracking.predicted;
                                offset_load = 1'b1;
                                counters_n.tracking.pending = 2'd2;
                                gear_n = 1'b1;
                                part_n = '0;
                            end else if (part_q == 4'd6) begin
                                scratch_n.tracking.settled = 26'((product_q >>> 12) + 62'(scratch_q.tracking.sample));
                                scratch_load = 1'b1;
                                spread = 64'(kept_q.point.phi) - 64'(target);
                                if (point_valid_q && (spread < 0 ? -spread : spread) > 64'(target >> 2)) begin
                                    // Solve A from this period and a well-separated one
                                    `MULTIPLY(scratch_n.tracking.settled, target)
                                    part_n = 4'd7;
                                end else begin
                                    // Follow temperature with r alone on this channel
                                    `MULTIPLY(law_word(LAW_A, law_q[LAW_A]) + 64'(scratch_n.tracking.settled), target)
                                    part_n = 4'd9;
                                end
                            end else if (part_q == 4'd7) begin
                                scratch_n.tracking.held = product_q;
                                scratch_load = 1'b1;
                                `MULTIPLY(kept_q.point.units, kept_q.point.phi)
                                part_n = 4'd8;
                            end else if (part_q == 4'd8) begin
                                sum = 64'(scratch_q.tracking.held) - 64'(product_q);
                                spread = 64'(kept_q.point.phi) - 64'(target);
                                scratch_n.tracking.negative = (sum < 0) != (spread < 0);
                                scratch_load = 1'b1;
                                divide_start = 1'b1;
                                numerator = 48'(sum < 0 ? -sum : sum);
                                denominator = 48'(spread < 0 ? -spread : spread);
                                kept_n.point.phi = target;
                                kept_load = 1'b1;
                                kept_n.point.units = scratch_q.tracking.settled;
                                point_valid_n = 1'b1;
                                point_load = 1'b1;
                                part_n = 4'd3;
                                counters_n.tracking.wait_count = 5'(DIVIDE_CYCLES);
                            end else if (part_q == 4'd9) begin
                                // A frozen g is not scaled with r, because the TDC step moves far less with
                                // temperature than the fine unit that r follows, and no law word follows the step
                                // more closely
                                r = 64'(law_cut(LAW_R, product_q >>> 22));
                                kept_n.point.phi = target;
                                kept_load = 1'b1;
                                kept_n.point.units = scratch_q.tracking.settled;
                                point_valid_n = 1'b1;
                                point_load = 1'b1;
                                `STORE(LAW_R, r)
                                part_n = '0;
                            end

                            if (timer_n >= 12'(TRACK_WINDOW)) begin
                                // Check that every reference cycle saw one divclk edge, to one in 1,024
                                counters_n.tracking.windows = counters_q.tracking.windows + 4'd1;
                                if (counters_n.tracking.windows == '0 && (total_n > 1 || total_n < -1)) begin
                                    `START_SOLVE(channel, ACQUIRE, 1'b0, 7'd0, 7'd32)
                                end else begin
                                    if (counters_n.tracking.windows == '0) total_n = '0;
                                    level = 64'(fine_total_n);
                                    timer_n = '0;
                                    fine_total_n = '0;
                                    scratch_n.tracking.sample = 13'(level);
                                    scratch_load = 1'b1;

                                    if (counters_q.tracking.first_window) begin
                                        // Take a first level before the slope means anything
                                        counters_n.tracking.first_window = 1'b0;
                                    end else if (counters_q.tracking.pending == 2'd2) begin
                                        // Skip the window the step settles in, keeping the level that the slope would have reached
                                        scratch_n.tracking.sample_before = 15'(3 * 64'(scratch_q.tracking.sample) - 2 * 64'(scratch_q.tracking.sample_before));
                                        scratch_load = 1'b1;
                                        counters_n.tracking.pending = 2'd1;
                                    end else if (counters_q.tracking.pending == 2'd1) begin
                                        // Learn the scale from the settled jump, net of the slope
                                        jump = -(level - 64'(scratch_q.tracking.sample_before));
                                        counters_n.tracking.pending = 2'd0;
                                        if ((jump > 0 && scratch_n.tracking.predicted > 0) || (jump < 0 && scratch_n.tracking.predicted < 0)) begin
                                            scratch_n.tracking.held = 51'(jump < 0 ? -jump : jump);
                                            part_n = LEARN;
                                        end
                                    end else begin
                                        // Feed the fine level's slope forward to the integrator
                                        step = level - 64'(scratch_q.tracking.sample);
                                        drift_n = step < -DRIFT_LIMIT ? -11'sd1023 : step > DRIFT_LIMIT ? 11'sd1023 : 11'(step);
                                        drift_load = 1'b1;
                                        // Sum the weights of the band step, or of the band, over the next cycles
                                        scratch_n.tracking.held = '0;
                                        bit_n = '0;
                                        if ((level < FINE_LOW && coarse_n != '0) || (level > FINE_HIGH && coarse_n != 7'd127)) begin
                                            scratch_n.tracking.sample_before = 15'(scratch_q.tracking.sample);
                                            part_n = SUM_STEP;
                                        end else begin
                                            part_n = SUM_BAND;
                                        end
                                    end
                                end
                            end
                        end
                    end
                end

                FAIL: begin
                    if (calibrated_q && channel != target) begin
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
            state_q <= IDLE; part_q <= '0; timer_q <= '0; bit_q <= '0; long_window_q <= 1'b0;
            total_q <= '0; fine_total_q <= '0; code_q <= '0;
            saturated_count_q <= '0; counters_q <= '0; calibrated_q <= 1'b0; calibrate_last_q <= 1'b0;
            offset_applied <= 1'b0; set_g <= 1'b0; gear <= 1'b0; run <= 1'b0; closed <= 1'b0; train <= 1'b0; restart <= 1'b0;
            lock <= 1'b0; cal_fail <= 1'b0; coarse <= 7'd64;
        end else begin
            state_q <= state_n; part_q <= part_n; timer_q <= timer_n; bit_q <= bit_n; long_window_q <= long_window_n;
            total_q <= total_n; fine_total_q <= fine_total_n; code_q <= code_n;
            saturated_count_q <= saturated_count_n; counters_q <= counters_n;
            calibrated_q <= calibrated_n; calibrate_last_q <= calibrate_last_n;
            offset_applied <= offset_load; set_g <= set_g_n; gear <= gear_n; run <= run_n; closed <= closed_n; train <= train_n;
            restart <= restart_n; lock <= lock_n; cal_fail <= cal_fail_n; coarse <= coarse_n;
        end
    end

    // Hold the integrator offset behind a gate and apply it for one cycle
    // The offset is zero in all but the cycle of a switch, so only its flag runs free.
    ensclk_gated_register #(.WIDTH(15)) offset_register (
        .clk, .rst_n, .load(offset_load), .value({walk_n, offset_n}), .q({walk_held, offset_held}));

    // Add the drift of the fine level while tracking, so that a temperature ramp needs no standing error
    ensclk_gated_register #(.WIDTH(11)) drift_register (
        .clk, .rst_n, .load(drift_load), .value(drift_n), .q(drift_q));

    // Place a fine-code walk 16 bits up and every other offset 10 bits up
    assign offset = (offset_applied ? 24'(offset_held) <<< (walk_held ? 16 : 10) : '0) +
                    (state_q == TRACK ? 24'(drift_q) <<< DRIFT_SHIFT : '0);

    // Share one multiplier between every step, its product read at the next edge
    // Keep 51 bits of the product, which hold every product of words in range. No step reads a product
    // after a division starts, so the register holds the divisor while the divider runs.
    ensclk_gated_register #(.WIDTH(51)) product_register (
        .clk, .rst_n, .load(multiply_start || divide_start),
        .value(divide_start ? 51'(denominator[41:0]) : 51'(62'(multiplicand) * 62'(multiplier))), .q(product_q));

    // Keep rarely written words behind clock gates
    ensclk_gated_register #(.WIDTH($bits(scratch_t))) scratch_register (
        .clk, .rst_n, .load(scratch_load), .value(scratch_n), .q(scratch_q));
    ensclk_gated_register #(.WIDTH($bits(kept_t))) kept_register (
        .clk, .rst_n, .load(kept_load), .value(kept_n), .q(kept_q));
    ensclk_gated_register #(.WIDTH(1)) point_register (
        .clk, .rst_n, .load(point_load), .value(point_valid_n), .q(point_valid_q));
    ensclk_gated_register #(.WIDTH(40)) reference_register (
        .clk, .rst_n, .load(reference_load), .value({g_reference_n, scale_word_n}), .q({g_reference_q, scale_word_q}));
    ensclk_gated_register #(.WIDTH(57), .RESET({24'd5 << 20, 7'd32, 26'd0})) outputs_register (
        .clk, .rst_n, .load(outputs_load), .value({phi_n, preset_n, kp_n, ki_n}), .q({phi, preset, kp, ki}));

    // Form the g that set_g loads in the cycle of the pulse from the solve's product, which does not move
    // between the step that raises the pulse and the pulse itself
    always_comb begin
        logic signed [50:0] scaled;

        scaled = product_q >>> 16;
        g_value = scaled < 256 ? 16'd256 : scaled > 65535 ? 16'hffff : 16'(scaled);
    end

    // Hold the law in gated words at their own widths, written at calibration and by the tracking updates
    for (genvar i = 0; i < 10; i++) begin : law_words
        localparam int WIDTH = law_width(i);
        logic [WIDTH-1:0] stored;

        ensclk_gated_register #(.WIDTH(WIDTH), .RESET(WIDTH'(i == LAW_SIGMA ? SIGMA_ONE : 0))) word (
            .clk, .rst_n, .load(law_load[i]), .value(law_n[i][WIDTH-1:0]), .q(stored));
        assign law_q[i] = 24'(stored);
    end

    assign state    = state_q;
    assign law_read = law_index < 4'd10 ? law_q[law_index] : 24'd0;

endmodule
