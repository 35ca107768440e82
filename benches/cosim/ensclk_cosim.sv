// ensclk_ctrl co-simulation wrapper
`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and takes the
// ports in declaration order, most significant bit first. The single input
// vector {tdc_q, clk, divclk or dco} and output vector {div_restart, ret_sel,
// div_mod, coarse, fine} are therefore cut into slices of at most 32 bits.
module ensclk_cosim (
    input  wire [31:0] tdc_high,
    input  wire [31:0] tdc_middle,
    input  wire [17:0] tdc_low_clk,
`ifdef DIVIDER_MODEL
    output wire [1:0]  controls,
`else
    output wire [12:0] controls,
`endif
    output wire [31:0] fine_high,
    output wire [31:0] fine_low
);

`include "presets.vh"

`ifndef RESIDUE_DELAY
`define RESIDUE_DELAY 3
`endif
`ifndef FCW_RESET
`define FCW_RESET {4'd9, 20'd944767}
`endif
`ifndef CONTROL_RESET
`define CONTROL_RESET 4'b0101
`endif
`ifndef COARSE_RESET
`define COARSE_RESET 7'd64
`endif
`ifndef FINE_RESET
`define FINE_RESET 7'd32
`endif
`ifndef KP_RESET
`define KP_RESET 13'h0922
`endif
`ifndef KI_RESET
`define KI_RESET 13'h1b27
`endif
`ifndef Q0_RESET
`define Q0_RESET 8'd66
`endif
`ifndef E_SAT_RESET
`define E_SAT_RESET 15'd1536
`endif
`ifndef ACQUIRE_CYCLES_RESET
`define ACQUIRE_CYCLES_RESET 8'd8
`endif
`ifndef G_RESET
`define G_RESET 16'd10240
`endif
`ifndef D_RESET
`define D_RESET 12'd0
`endif
`ifndef MU_G_RESET
`define MU_G_RESET 2'd3
`endif
`ifndef MU_D_RESET
`define MU_D_RESET 2'd0
`endif
`ifndef RESET_RELEASE_PS
`define RESET_RELEASE_PS 1000
`endif

    // The divider's output, or the behavioural oscillator's, comes in below clk
    wire [81:0] all_inputs = {tdc_high, tdc_middle, tdc_low_clk};
    wire [80:0] inputs = all_inputs[81:1];
    wire        edge_input = all_inputs[0] === 1'b1;
    wire [79:0] tdc_q;
    wire        clk;
    wire [6:0]  coarse;
    wire [63:0] fine;
    wire [3:0]  div_mod;
    wire        ret_sel, div_restart, divclk;
    wire [31:0] rdata;
    reg         rst_n = 1'b1;

    // Read an unknown input as 0.
    // An adc_bridge gives x while its input crosses the threshold band, and an
    // x on clk would be taken as an extra rising edge and an x on tdc_q would
    // poison the integrator for good.
    assign clk = inputs[0] === 1'b1;

    for (genvar i = 0; i < 80; i++) begin : known
        assign tdc_q[i] = inputs[i + 1] === 1'b1;
    end

    // Pulse reset before the first rising edge.
    // It is asserted after time zero so that the flops see its edge.
    initial begin
        #1 rst_n = 1'b0;
        #(`RESET_RELEASE_PS - 1) rst_n = 1'b1;
    end

    // Close the loop through the register bus once the feedback edges are real.
    // The codes read before then come from the power-up state of the TDC and
    // the divider, so the loop is held open on its preset until that edge.
    logic [3:0]  bus_addr = 4'd0;
    logic [31:0] bus_wdata = 32'd0;
    logic        bus_we = 1'b0;

`ifdef CLOSE_AFTER_CYCLES
    int rising_edges = 0;

    always @(posedge clk) if (rst_n) rising_edges <= rising_edges + 1;

    always @(negedge clk) begin
        bus_addr  <= 4'd1;
        bus_wdata <= 32'(`CLOSE_CONTROL);
        bus_we    <= rst_n && rising_edges == `CLOSE_AFTER_CYCLES;
    end
`endif

    ensclk_ctrl #(
        .RESIDUE_DELAY(`RESIDUE_DELAY),
        .FCW_RESET(`FCW_RESET),
        .CONTROL_RESET(`CONTROL_RESET),
        .COARSE_RESET(`COARSE_RESET),
        .FINE_RESET(`FINE_RESET),
        .KP_RESET(`KP_RESET),
        .KI_RESET(`KI_RESET),
        .Q0_RESET(`Q0_RESET),
        .E_SAT_RESET(`E_SAT_RESET),
        .ACQUIRE_CYCLES_RESET(`ACQUIRE_CYCLES_RESET),
        .G_RESET(`G_RESET),
        .D_RESET(`D_RESET),
        .MU_G_RESET(`MU_G_RESET),
        .MU_D_RESET(`MU_D_RESET)
    ) ctrl (
        .clk,
        .rst_n,
        .tdc_q,
        .coarse,
        .fine,
        .div_mod,
        .ret_sel,
        .div_restart,
        .divclk,
        .addr(bus_addr),
        .wdata(bus_wdata),
        .we(bus_we),
        .rdata,
        .lock(),
        .cal_fail()
    );

    // Log launches and codes for the loop bench
    // Each line is flushed at once because ngspice ends the logic without closing it.
    integer launch_log, code_log;
    initial begin
        launch_log = $fopen("launches.log", "w");
        code_log = $fopen("codes.log", "w");
    end

    always @(negedge clk) if (rst_n) begin
        #1 $fdisplay(launch_log, "%0d %0d %0d", $time - 1, div_mod, ctrl.accumulator.phase);
        $fflush(launch_log);
    end

    always @(posedge clk) if (rst_n) begin
        $fdisplay(code_log, "%0d %0d %0d %0d %0d %0d", $time, ctrl.cancel.count, ctrl.fine_code, ctrl.g, $signed(ctrl.d),
                  ctrl.divider_count);
        $fflush(code_log);
    end

`ifdef DIVIDER_MODEL
    // Stand in for the divider with its behaviour
    ensclk_divider_model #(
        .FIRST_MODULUS(`FCW_RESET >> 20)
    ) divider (
        .dco(edge_input),
        .div_mod,
        .divclk
    );

    assign controls  = {ret_sel, divclk};
`else
    assign divclk = edge_input;

    assign controls  = {div_restart, ret_sel, div_mod, coarse};
`endif
    assign fine_high = fine[63:32];
    assign fine_low  = fine[31:0];

endmodule
