// PI loop filter with the loop gain inside both increments, and a first-order sigma-delta.
`timescale 1ns / 1ps

module pll_pi_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,         // y, residue and code follow the error
    input  logic               integrate,   // the accumulator follows the error
    input  logic               load,        // accumulator and y take load_value
    input  logic        [22:0] load_value,  // fine LSB, 7.16
    input  logic               acquire,     // acquisition gains in place of tracking
    input  logic        [15:0] kp,          // 0.16
    input  logic        [15:0] ki,          // 0.16
    input  logic        [15:0] kp_acq,      // 0.16
    input  logic        [15:0] ki_acq,      // 0.16
    input  logic        [15:0] gain,        // 4.12
    input  logic signed [3:0]  offset,      // fine LSB added to y
    input  logic signed [9:0]  e,           // half steps, 3 fractional bits
    output logic        [6:0]  code_next,   // settles before the edge that loads the lines
    output logic        [6:0]  code,
    output logic        [22:0] y,           // 7.16
    output logic        [6:0]  acc_code,
    output logic               acc_top,
    output logic               acc_bottom
);

  // FORMATS
  // Accumulator, y and residue carry 23 fractional bits: 20 from G K and 3 from e.
  localparam int          FRAC = 23;
  localparam int          WIDE = 36;
  localparam logic [29:0] TOP  = 30'd64 << FRAC;

  logic        [23:0]     gain_p;       // G KP, 4.20
  logic        [23:0]     gain_i;       // G KI, 4.20
  logic        [31:0]     product_p;
  logic        [31:0]     product_i;
  logic signed [WIDE-1:0] step_p;       // G KP e
  logic signed [WIDE-1:0] step_i;       // G KI e
  logic signed [WIDE-1:0] shift;
  logic signed [WIDE-1:0] acc_sum;
  logic signed [WIDE-1:0] y_free;
  logic signed [WIDE-1:0] y_top;
  logic signed [WIDE-1:0] y_bottom;
  logic signed [WIDE-1:0] y_sum;
  logic        [29:0]     acc;          // 7.23
  logic        [29:0]     acc_next;
  logic        [29:0]     y_next;
  logic        [22:0]     residue;      // 0.23
  logic        [30:0]     z;
  logic        [22:0]     load_clamped;
  logic                   acc_over;
  logic                   acc_under;

  // GAIN PRODUCTS
  // Registered, so a new gain or gain set reaches the lines two edges after its write.
  assign product_p = gain * (acquire ? kp_acq : kp);
  assign product_i = gain * (acquire ? ki_acq : ki);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_p <= 24'(32'd4096 * 32'd11141 >> 8);
      gain_i <= 24'(32'd4096 * 32'd131 >> 8);
    end else begin
      gain_p <= product_p[31:8];
      gain_i <= product_i[31:8];
    end

  // INCREMENTS
  assign step_p = WIDE'($signed({1'b0, gain_p}) * e);
  assign step_i = integrate ? WIDE'($signed({1'b0, gain_i}) * e) : '0;
  assign shift  = WIDE'(offset) <<< FRAC;

  // ACCUMULATOR
  assign acc_sum   = $signed(WIDE'(acc)) + step_i;
  assign acc_over  = acc_sum > $signed(WIDE'(TOP));
  assign acc_under = acc_sum < 0;
  assign acc_next  = acc_over ? TOP : acc_under ? 30'd0 : 30'(acc_sum);

  // OUTPUT
  // y = acc_next + G KP e, formed beside the accumulator rather than after its clamp.
  assign y_free   = $signed(WIDE'(acc)) + step_i + step_p + shift;
  assign y_top    = $signed(WIDE'(TOP)) + step_p + shift;
  assign y_bottom = step_p + shift;
  assign y_sum    = acc_over ? y_top : acc_under ? y_bottom : y_free;
  assign y_next   = (y_sum > $signed(WIDE'(TOP))) ? TOP : (y_sum < 0) ? 30'd0 : 30'(y_sum);

  // SIGMA-DELTA
  // y + residue stays below 65, so the code never passes 64 and needs no clamp.
  assign z            = {1'b0, y_next} + {8'd0, residue};
  assign load_clamped = (load_value > (23'd64 << 16)) ? (23'd64 << 16) : load_value;

  assign code_next = load ? load_clamped[22:16] : run ? z[29:23] : code;

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc     <= 30'd32 << FRAC;
      y       <= 23'd32 << 16;
      residue <= '0;
      code    <= 7'd32;
    end else if (load) begin
      acc     <= {load_clamped, 7'd0};
      y       <= load_clamped;
      residue <= '0;
      code    <= code_next;
    end else if (run) begin
      acc     <= acc_next;
      y       <= y_next[29:7];
      residue <= z[22:0];
      code    <= code_next;
    end

  assign acc_code   = acc[29:23];
  assign acc_top    = (acc == TOP);
  assign acc_bottom = (acc == 30'd0);

endmodule
