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
  // The gain products keep the 16 fractional bits of KP and KI, and e adds 3,
  // so the accumulator, the sums and the residue carry 19. Every sum lies
  // between -44 and 108 LSB, which 8 integer bits with the sign hold.
  localparam int          FRAC = 19;
  localparam int          WIDE = FRAC + 8;
  localparam logic [16:0] GAIN_MAX = '1;

  logic        [16:0]     gain_p;       // G KP, 1.16
  logic        [16:0]     gain_i;       // G KI, 1.16
  logic        [16:0]     gain_s;       // G (KP + KI), 1.16
  logic        [15:0]     kp_used;
  logic        [15:0]     ki_used;
  logic        [31:0]     product_p;
  logic        [31:0]     product_i;
  logic        [32:0]     product_s;
  logic signed [17:0]     p_in;         // G KP, or G (KP + KI) when integrating
  logic signed [17:0]     i_in;
  logic signed [8:0]      e_short;      // e without its repeated sign bit
  logic signed [WIDE-1:0] acc_wide;
  logic signed [WIDE-1:0] offset_row;
  logic signed [WIDE-1:0] carry_row;    // offset and residue side by side
  logic signed [WIDE-1:0] acc_sum;
  logic signed [WIDE-1:0] y_sum;
  logic signed [WIDE-1:0] z_sum;
  logic        [WIDE-1:0] sum;          // accumulator before its clamp
  logic                   over;         // accumulator clamped at 64
  logic                   under;        // accumulator clamped at 0
  logic        [FRAC+6:0] acc;          // 7.19, clamped
  logic        [FRAC-1:0] residue;
  logic        [22:0]     load_clamped;
  logic                   y_over;
  logic                   y_under;
  logic                   z_over;
  logic                   z_under;
  logic        [6:0]      code_run;

  // GAIN PRODUCTS
  // Registered, so a new gain or gain set reaches the lines two edges after
  // its write. They saturate just below 2, far above any G K that the
  // normalisation accepts (G at most 2.5 with KP_ACQ at 0.34).
  assign kp_used   = acquire ? kp_acq : kp;
  assign ki_used   = acquire ? ki_acq : ki;
  assign product_p = gain * kp_used;
  assign product_i = gain * ki_used;
  assign product_s = gain * kp_used + gain * ki_used;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_p <= 17'd8175;
      gain_i <= 17'd84;
      gain_s <= 17'd8259;
    end else begin
      gain_p <= (product_p[31:29] != 3'd0) ? GAIN_MAX : product_p[28:12];
      gain_i <= (product_i[31:29] != 3'd0) ? GAIN_MAX : product_i[28:12];
      gain_s <= (product_s[32:29] != 4'd0) ? GAIN_MAX : product_s[28:12];
    end

  // ACCUMULATOR CLAMP
  // The sum is registered before its clamp, and the flags taken from its top
  // bits apply the clamp on the way out of the register. Over and under need
  // G KI e of the same sign as G KP e, so y and z would clamp at the same rail
  // either way.
  assign acc = over ? (FRAC+7)'(64) << FRAC : under ? '0 : sum[FRAC+6:0];

  // SUMS
  // Each sum is one tree of partial products from register outputs. Offset
  // and residue share one row, since the residue has no integer bits.
  assign p_in = $signed({1'b0, integrate ? gain_s : gain_p});
  assign i_in = $signed({1'b0, integrate ? gain_i : 17'd0});

  assign acc_wide   = $signed(WIDE'(acc));
  assign offset_row = $signed({{(WIDE - FRAC - 4){offset[3]}}, offset, FRAC'(0)});
  assign carry_row  = $signed({{(WIDE - FRAC - 4){offset[3]}}, offset, residue});

  assign e_short = e[8:0];
  assign acc_sum = acc_wide + i_in * e_short;
  assign y_sum   = acc_wide + offset_row + p_in * e_short;
  assign z_sum   = acc_wide + carry_row + p_in * e_short;

  // OUTPUT AND SIGMA-DELTA
  // Sums stay below 128, so the rails are read from the top bits alone, and
  // a sum of exactly 64 counts as over. At a rail of y the code sits on the
  // rail and the residue holds. Inside, y + residue stays below 65, so
  // clamping the integer part of z gives the same code.
  assign y_over  = !y_sum[WIDE-1] && y_sum[FRAC+6];
  assign y_under = y_sum[WIDE-1];
  assign z_over  = !z_sum[WIDE-1] && z_sum[FRAC+6];
  assign z_under = z_sum[WIDE-1];

  assign code_run     = z_over ? 7'd64 : z_under ? 7'd0 : {1'b0, z_sum[FRAC+5:FRAC]};
  assign load_clamped = (load_value > (23'd64 << 16)) ? (23'd64 << 16) : load_value;
  assign code_next    = load ? load_clamped[22:16] : run ? code_run : code;

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum     <= WIDE'(32) << FRAC;
      over    <= 1'b0;
      under   <= 1'b0;
      y       <= 23'd32 << 16;
      residue <= '0;
      code    <= 7'd32;
    end else if (load) begin
      sum     <= WIDE'({load_clamped, 3'd0});
      over    <= 1'b0;
      under   <= 1'b0;
      y       <= load_clamped;
      residue <= '0;
      code    <= code_next;
    end else if (run) begin
      sum     <= acc_sum;
      over    <= !acc_sum[WIDE-1] && acc_sum[FRAC+6];
      under   <= acc_sum[WIDE-1];
      y       <= y_over ? 23'd64 << 16 : y_under ? 23'd0 : y_sum[FRAC+6:3];
      residue <= (y_over || y_under) ? residue : z_sum[FRAC-1:0];
      code    <= code_next;
    end

  assign acc_code   = acc[FRAC+6:FRAC];
  assign acc_top    = acc[FRAC+6];
  assign acc_bottom = (acc == '0);

endmodule
