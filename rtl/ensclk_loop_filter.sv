// Proportional-integral filter onto the fine bank

module ensclk_loop_filter #(
    parameter logic [6:0] FINE_RESET = 7'd32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               closed,
    input  logic               acquire,
    input  logic [6:0]         preset,
    input  logic signed [23:0] offset,
    input  logic [12:0]        kp,
    input  logic [12:0]        ki,
    input  logic signed [15:0] error,
    output logic [63:0]        fine,
    output logic [6:0]         code
);

    localparam logic signed [27:0] I_MAX = 28'sd64 <<< 16;
    localparam logic [7:0] HALF = 8'h80;
    localparam logic [6:0] FINE_START = (FINE_RESET > 7'd64) ? 7'd64 : FINE_RESET;

    logic [6:0]         preset_code;
    logic signed [23:0] integrator;
    logic signed [25:0] scaled;
    logic signed [27:0] base, proportional, integral;
    logic signed [27:0] integrator_next, level;
    logic [6:0]         code_next;
    logic [7:0]         fine_residue, fine_residue_next;

    // Apply a two-term shift-add gain (s0 2^-a0 + s1 2^-a1)
    function automatic logic signed [27:0] shift_add(input logic signed [25:0] value,
                                                     input logic [12:0] gain);
        logic signed [27:0] first, second;
        first  = 28'(value) >>> gain[4:0];
        second = 28'(value) >>> gain[10:6];
        if (!gain[5])  first = '0;
        if (!gain[11]) second = '0;
        return gain[12] ? first - second : first + second;
    endfunction

    assign preset_code = (preset > 7'd64) ? 7'd64 : preset;

    assign scaled       = 26'(error) <<< 10;
    assign base         = shift_add(scaled, kp);
    assign integral     = shift_add(scaled, ki);

    // Double the proportional term while acquiring
    assign proportional = acquire ? base <<< 1 : base;

    // Integrate and add the proportional path
    always_comb begin
        integrator_next = 28'(integrator) - integral + 28'(offset);
        if (integrator_next < 0)          integrator_next = '0;
        else if (integrator_next > I_MAX) integrator_next = I_MAX;

        // Carry the top 8 bits below one fine LSB to the next cycle (first-order error feedback), so that
        // the mean code follows the filter to 1/256 LSB instead of rounding it. Eight bits keep the logic
        // inside its flop budget. A clamped code keeps the residue.
        level = integrator_next - proportional + $signed(28'({fine_residue, 8'd0}));
        fine_residue_next = fine_residue;
        if (level < 0) begin
            code_next = 7'd0;
        end else if ((level >>> 16) > 64) begin
            code_next = 7'd64;
        end else begin
            code_next = 7'(level >>> 16);
            fine_residue_next = level[15:8];
        end
    end

    // Hold the preset while the loop is open
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator   <= 24'(FINE_START) <<< 16;
            code         <= FINE_START;
            fine_residue <= HALF;
        end else if (!closed) begin
            integrator   <= 24'(preset_code) <<< 16;
            code         <= preset_code;
            fine_residue <= HALF;
        end else begin
            integrator   <= integrator_next[23:0];
            code         <= code_next;
            fine_residue <= fine_residue_next;
        end
    end

    // Register the thermometer code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine <= {64{1'b1}} >> (7'd64 - FINE_START);
        end else begin
            for (int i = 0; i < 64; i++) begin
                if (!closed) fine[i] <= i < int'(preset_code);
                else         fine[i] <= i < int'(code_next);
            end
        end
    end

endmodule
