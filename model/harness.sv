// Timing harness that runs pll_ctrl inside the edge-by-edge loop model through cocotb.
`timescale 1ps / 1fs

module loop_harness;

  localparam int PERIOD = 10000;  // ps, 100 MHz reference
  localparam int PULSE  = 600;    // ps, divider terminal-count pulse

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b1;
  logic        div     = 1'b0;
  logic [16:0] q       = 17'h000FF;
  logic [16:0] q_next  = 17'h000FF;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'd0;
  logic [31:0] pwdata  = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [4:0]  coarse;
  logic [63:0] fine;
  logic [4:0]  p;
  logic [2:0]  s;
  logic [1:0]  trim;
  logic        bias_en;
  logic        locked;
  logic        cal_fail;
  logic [2:0]  dither;
  logic        div_rst_n;
  logic [6:0]  fine_count;
  logic        thermometer;
  logic [26:0] codes;  // read by the model once a cycle

  // Bit 31 of a slot toggles on every write, so that a repeated delay is still an event.
  logic [31:0] div_at0 = 32'd0;
  logic [31:0] div_at1 = 32'd0;
  logic [31:0] div_at2 = 32'd0;
  logic [31:0] div_at3 = 32'd0;
  logic [31:0] div_at4 = 32'd0;
  logic [31:0] div_at5 = 32'd0;

  // LOGIC
  pll_ctrl dut (.*);

  // CODES FOR THE MODEL
  always @* begin
    fine_count = 7'd0;
    for (int i = 0; i < 64; i++) fine_count = fine_count + 7'(fine[i]);
    thermometer = (65'(fine) == (65'd1 << fine_count) - 65'd1);
  end

  assign codes = {thermometer, fine_count, cal_fail, locked, div_rst_n, dither, s, p, coarse};

  // REFERENCE
  initial begin
    #(PERIOD);
    forever begin
      clk_ref = 1'b1;
      #(PERIOD / 2) clk_ref = 1'b0;
      #(PERIOD / 2);
    end
  end

  // TDC RETIMING
  always @(negedge clk_ref) q <= q_next;

  // DIVIDER EDGES
  task automatic pulse(input logic [30:0] delay);
    #(delay * 1fs) div = 1'b1;
    #(PULSE) div = 1'b0;
  endtask

  always @(div_at0) fork pulse(div_at0[30:0]); join_none
  always @(div_at1) fork pulse(div_at1[30:0]); join_none
  always @(div_at2) fork pulse(div_at2[30:0]); join_none
  always @(div_at3) fork pulse(div_at3[30:0]); join_none
  always @(div_at4) fork pulse(div_at4[30:0]); join_none
  always @(div_at5) fork pulse(div_at5[30:0]); join_none

endmodule
