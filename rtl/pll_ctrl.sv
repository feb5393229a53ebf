// Loop controller of the YELKA PLL, clocked by the rising reference edge.
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [16:0] q,
    input  logic        div,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [4:0]  coarse,
    output logic [63:0] fine,
    output logic [4:0]  p,
    output logic [2:0]  s,
    output logic [1:0]  trim,
    output logic        bias_en,
    output logic        locked,
    output logic        cal_fail,
    output logic [2:0]  dither,
    output logic        div_rst_n
);

  // SEQUENCER STATES
  // Codes 1 to 4, 6 and 7 are kept for the states still to be built.
  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] TRACK = 4'd5;

  logic              enable;
  logic              track;
  logic              n_sel;
  logic              run;
  logic [3:0]        state;
  logic [4:0]        preset_coarse;
  logic [21:0]       preset_fine;
  logic [15:0]       kp;
  logic [15:0]       ki;
  logic [15:0]       gain;
  logic [16:0]       q_sample;
  logic signed [5:0] e;
  logic [21:0]       y;
  logic [5:0]        code_next;
  logic [5:0]        code;
  logic [63:0]       lines;
  logic [3:0]        gray;
  logic [15:0]       edge_count;

  // REGISTERS
  pll_regs regs (
      .clk          (clk_ref),
      .rst_n        (rst_n),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .enable       (enable),
      .track        (track),
      .n_sel        (n_sel),
      .bias_en      (bias_en),
      .preset_coarse(preset_coarse),
      .preset_fine  (preset_fine),
      .kp           (kp),
      .ki           (ki),
      .gain         (gain),
      .trim         (trim),
      .locked       (locked),
      .cal_fail     (cal_fail),
      .state        (state),
      .edge_count   (edge_count),
      .fine_now     (y),
      .fine_code    (code),
      .coarse       (coarse)
  );

  // MODE
  // Only start-in-track runs the filter until the sequencer is built.
  assign run      = enable && track;
  assign locked   = 1'b0;
  assign cal_fail = 1'b0;
  assign coarse   = preset_coarse;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) state <= RESET;
    else        state <= run ? TRACK : RESET;

  // PHASE ERROR
  // q is registered with no logic in front, because the TDC launches it on the
  // falling edge and only half a period remains. The fine lines that follow
  // from a sample change on the third rising edge after it.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) q_sample <= 17'h000FF;
    else        q_sample <= q;

  pll_tdc_error tdc_error (
      .q(q_sample),
      .e(e)
  );

  // LOOP FILTER
  pll_pi_filter filter (
      .clk      (clk_ref),
      .rst_n    (rst_n),
      .run      (run),
      .preset   (preset_fine),
      .kp       (kp),
      .ki       (ki),
      .gain     (gain),
      .e        (e),
      .code_next(code_next),
      .code     (code),
      .y        (y)
  );

  // FINE CODE
  pll_thermometer decoder (
      .code (code_next),
      .lines(lines)
  );

  // The fine lines are flops so that the bank never sees a decoder glitch.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) fine <= {32'd0, {32{1'b1}}};
    else        fine <= lines;

  // DITHER AND DIVIDER RESET
  assign dither = 3'd0;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) div_rst_n <= 1'b0;
    else        div_rst_n <= 1'b1;

  // DIVIDER RATIO
  // p and s move on the falling edge, away from the divider's load at terminal count.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      p <= 5'd15;
      s <= 3'd1;
    end else if (n_sel) begin
      p <= 5'd16;
      s <= 3'd0;
    end else begin
      p <= 5'd15;
      s <= 3'd1;
    end

  // EDGE COUNT
  pll_gray_counter gray_counter (
      .div  (div),
      .rst_n(rst_n),
      .gray (gray)
  );

  pll_edge_count counter (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .gray (gray),
      .count(edge_count)
  );

endmodule
