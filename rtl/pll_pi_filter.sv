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
  logic        [24:0]     gain_s;       // G (KP + KI), 5.20
  logic        [15:0]     kp_used;
  logic        [15:0]     ki_used;
  logic        [31:0]     product_p;
  logic        [31:0]     product_i;
  logic        [32:0]     product_s;
  logic signed [WIDE-1:0] acc_wide;
  logic signed [WIDE-1:0] residue_wide;
  logic signed [WIDE-1:0] top_wide;
  logic signed [WIDE-1:0] shift;
  logic signed [WIDE-1:0] p_in;         // G KP, or G (KP + KI) when integrating
  logic signed [WIDE-1:0] i_in;
  logic signed [WIDE-1:0] gain_wide;    // G KP alone, for the clamped cases
  logic signed [WIDE-1:0] acc_sum;
  logic signed [WIDE-1:0] y_free;
  logic signed [WIDE-1:0] y_top;
  logic signed [WIDE-1:0] y_bottom;
  logic signed [WIDE-1:0] z_free;
  logic signed [WIDE-1:0] z_top;
  logic signed [WIDE-1:0] z_bottom;
  logic signed [WIDE-1:0] y_sum;
  logic signed [WIDE-1:0] z_sum;
  logic        [29:0]     acc;          // 7.23
  logic        [29:0]     acc_next;
  logic        [29:0]     y_next;
  logic        [22:0]     residue;      // 0.23
  logic        [22:0]     load_clamped;
  logic                   acc_over;
  logic                   acc_under;
  logic                   y_over;
  logic                   y_under;
  logic        [6:0]      code_run;

  // GAIN PRODUCTS
  // Registered, so a new gain or gain set reaches the lines two edges after its write.
  assign kp_used   = acquire ? kp_acq : kp;
  assign ki_used   = acquire ? ki_acq : ki;
  assign product_p = gain * kp_used;
  assign product_i = gain * ki_used;
  assign product_s = gain * kp_used + gain * ki_used;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_p <= 24'(32'd4096 * 32'd11141 >> 8);
      gain_i <= 24'(32'd4096 * 32'd131 >> 8);
      gain_s <= 25'(33'd4096 * 33'd11272 >> 8);
    end else begin
      gain_p <= product_p[31:8];
      gain_i <= product_i[31:8];
      gain_s <= product_s[32:8];
    end

  // CANDIDATE SUMS
  // Every sum below is one tree of partial products from register outputs.
  // y and the sigma-delta sum are formed beside the accumulator for its three
  // cases (inside the rails, clamped at 64, clamped at 0) and picked after.
  assign acc_wide     = $signed(WIDE'(acc));
  assign residue_wide = $signed(WIDE'(residue));
  assign top_wide     = $signed(WIDE'(TOP));
  assign shift        = WIDE'(offset) <<< FRAC;
  assign p_in         = $signed(WIDE'(integrate ? {1'b0, gain_s} : {2'b0, gain_p}));
  assign i_in         = $signed(WIDE'(integrate ? gain_i : 24'd0));
  assign gain_wide    = $signed(WIDE'(gain_p));

  assign acc_sum  = acc_wide + i_in * e;
  assign y_free   = acc_wide + p_in * e + shift;
  assign z_free   = acc_wide + residue_wide + p_in * e + shift;
  assign y_top    = top_wide + gain_wide * e + shift;
  assign z_top    = top_wide + residue_wide + gain_wide * e + shift;
  assign y_bottom = gain_wide * e + shift;
  assign z_bottom = residue_wide + gain_wide * e + shift;

  // ACCUMULATOR
  assign acc_over  = acc_sum > top_wide;
  assign acc_under = acc_sum < 0;
  assign acc_next  = acc_over ? TOP : acc_under ? 30'd0 : 30'(acc_sum);

  // OUTPUT AND SIGMA-DELTA
  // At a rail of y the code sits on the rail and the residue holds. Inside,
  // y + residue stays below 65, so the code never passes 64.
  assign y_sum   = acc_over ? y_top : acc_under ? y_bottom : y_free;
  assign z_sum   = acc_over ? z_top : acc_under ? z_bottom : z_free;
  assign y_over  = y_sum > top_wide;
  assign y_under = y_sum < 0;
  assign y_next  = y_over ? TOP : y_under ? 30'd0 : 30'(y_sum);

  assign code_run     = y_over ? 7'd64 : y_under ? 7'd0 : z_sum[29:23];
  assign load_clamped = (load_value > (23'd64 << 16)) ? (23'd64 << 16) : load_value;
  assign code_next    = load ? load_clamped[22:16] : run ? code_run : code;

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
      residue <= (y_over || y_under) ? residue : z_sum[22:0];
      code    <= code_next;
    end

  assign acc_code   = acc[29:23];
  assign acc_top    = (acc == TOP);
  assign acc_bottom = (acc == 30'd0);

endmodule
