// Logic bench top
`timescale 1ps / 1ps

module ensclk_bench (
    input  logic         rst_n,
    input  logic [121:0] stimulus,
    output logic [63:0]  observed
);

    logic        clk = 1'b0;
    logic        divclk = 1'b0;
    logic [79:0] tdc_q;
    logic [3:0]  divclk_edges, addr;
    logic [31:0] wdata;
    logic        we;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic [3:0]  div_mod;
    logic        ret_sel, div_restart, lock, cal_fail;
    logic [31:0] rdata;
    logic [6:0]  ones;

    // Unpack one reference cycle of stimulus, whose top bit toggles so that every cycle is an event
    assign {we, addr, wdata, divclk_edges, tdc_q} = stimulus[120:0];

    ensclk_ctrl ctrl (.*);

    // Send the divclk edges of the cycle first
    // Read the count 1 ps late, because a process woken by the stimulus can run before the unpacking
    // assign and would send the count of the cycle before.
    always @(stimulus) begin
        #1;
        repeat (divclk_edges) begin
            divclk = 1'b1;
            #100 divclk = 1'b0;
            #100;
        end
    end

    // Clock the reference edges after them
    always @(stimulus) begin
        #4000 clk = 1'b1;
        #5000 clk = 1'b0;
    end

    // Report the fine code as its count of ones, or 127 when it is not a thermometer code
    assign ones = 7'($countones(fine));

    always_comb begin
        observed = {rdata, 6'd0, ctrl.sequencer.state_q, cal_fail, lock, div_restart, ret_sel, div_mod,
                    {1'b0, fine} == (65'd1 << ones) - 65'd1 ? ones : 7'd127, coarse};
    end

endmodule
