// Shared testbench clock, bus and checks

logic        clk = 1'b0;
logic        rst_n = 1'b1;
logic [79:0] tdc_q = '0;
logic [3:0]  addr = '0;
logic [31:0] wdata = '0;
logic        we = 1'b0;
logic [6:0]  coarse;
logic [63:0] fine;
logic [3:0]  div_mod;
logic        ret_sel;
logic        div_restart;
logic        divclk = 1'b0;
logic        lock, cal_fail;
logic [31:0] rdata;
int          failures = 0;

localparam logic [3:0] FCW = 4'h0, CONTROL = 4'h1, CODES = 4'h2, GAINS = 4'h3,
                       TARGET = 4'h4, LMS = 4'h5, STATUS = 4'h6, TAPS = 4'h7,
                       NOMINAL = 4'h8, LAW_INDEX = 4'h9, LAW_DATA = 4'ha, SEQUENCE = 4'hb;

always #5 clk = ~clk;

// Assert reset after time zero so that the flops see its edge, and
// release it between a falling and a rising edge
initial begin
    #1 rst_n = 1'b0;
    #11 rst_n = 1'b1;
end

task automatic write_register(input logic [3:0] address, input logic [31:0] value);
    @(negedge clk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    we = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [31:0] value);
    @(negedge clk);
    addr = address;
    #1 value = rdata;
endtask

task automatic check(input bit condition, input string name, input string detail);
    if (condition) begin
        $display("PASS %s", name);
    end else begin
        $display("FAIL %s: %s", name, detail);
        failures++;
    end
endtask

task automatic finish();
    $display("DONE %0d failures", failures);
    $finish;
endtask

function automatic logic [79:0] thermometer(input int count);
    logic [79:0] code;
    for (int i = 0; i < 80; i++) code[i] = i < count;
    return code;
endfunction

function automatic int ones(input logic [63:0] code);
    int total = 0;
    for (int i = 0; i < 64; i++) total += code[i];
    return total;
endfunction

// Encode a shift-add gain: s0 2^-a0 + s1 2^-a1
function automatic logic [12:0] gain(input int s0, input int a0, input int s1, input int a1);
    return {s1 < 0, s1 != 0, 5'(a1), s0 != 0, 5'(a0)};
endfunction
