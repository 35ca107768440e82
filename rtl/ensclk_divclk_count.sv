// divclk edge count carried into the reference domain

module ensclk_divclk_count (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       divclk,
    output logic [3:0] count
);

    logic [3:0] gray, first, second, last;
    logic [3:0] binary, next_binary;

    // Count divclk edges in Gray code, so a sample taken mid-change is off by one edge at most
    always_comb begin
        for (int i = 0; i < 4; i++) binary[i] = ^(gray >> i);
        next_binary = binary + 4'd1;
    end

    always_ff @(posedge divclk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= next_binary ^ (next_binary >> 1);
    end

    // Synchronise through two flops and difference the samples
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
            last   <= '0;
            count  <= '0;
        end else begin
            first  <= gray;
            second <= first;
            for (int i = 0; i < 4; i++) last[i] <= ^(second >> i);
            count  <= gray_to_binary(second) - last;
        end
    end

    function automatic logic [3:0] gray_to_binary(input logic [3:0] code);
        for (int i = 0; i < 4; i++) gray_to_binary[i] = ^(code >> i);
    endfunction

endmodule
