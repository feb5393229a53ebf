// PI loop filter and first-order sigma-delta that make the fine code.
`timescale 1ns / 1ps

module pll_pi_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic        [21:0] preset,     // fine LSB, 6.16
    input  logic        [15:0] kp,         // 0.16
    input  logic        [15:0] ki,         // 0.16
    input  logic        [15:0] gain,       // 4.12
    input  logic signed [5:0]  e,
    output logic        [5:0]  code_next,  // settles before this edge
    output logic        [5:0]  code,
    output logic        [21:0] y           // 6.16
);

  // FORMATS
  // Increments, accumulator and sigma-delta residue keep 20 fractional bits.
  // G times K is cut to that before it meets e, so rounding is the same for
  // either sign of the error.
  localparam int WIDE = 32;
  localparam logic [25:0] TOP = 26'h3FF_FFFF;  // 64 - 2^-20

  logic        [23:0]     gki;            // G KI, 4.20
  logic        [24:0]     gsum;           // G (KP + KI), 5.20
  logic        [2:0]      high;           // Booth windows of e
  logic        [2:0]      middle;
  logic        [2:0]      low;
  logic        [2:0]      digit_neg;      // Booth digits of e
  logic        [2:0]      digit_one;
  logic        [2:0]      digit_two;
  logic        [2*WIDE-1:0] step_i;       // G KI e, sum and carry
  logic        [2*WIDE-1:0] step_sum;     // G (KP + KI) e, sum and carry
  logic        [25:0]     acc;            // 6.20
  logic        [19:0]     residue;        // 0.20
  logic        [WIDE-1:0] acc_wide;
  logic        [WIDE-1:0] residue_wide;
  logic        [2*WIDE-1:0] acc_pair;
  logic        [2*WIDE-1:0] y_pair;
  logic        [2*WIDE-1:0] z_pair;
  logic        [WIDE-1:0] acc_sum;
  logic        [WIDE-1:0] y_sum;
  logic        [WIDE-1:0] z_sum;
  logic                   acc_low;
  logic                   acc_high;
  logic                   y_low;
  logic                   y_high;
  logic                   held;
  logic        [25:0]     acc_next;
  logic        [25:0]     y_next;

  // GAIN PRODUCTS
  pll_gain_products products (
      .clk  (clk),
      .rst_n(rst_n),
      .gain (gain),
      .kp   (kp),
      .ki   (ki),
      .gki  (gki),
      .gsum (gsum)
  );

  // CARRY-SAVE ADDITION
  function automatic logic [2*WIDE-1:0] compress(input logic [WIDE-1:0] a, input logic [WIDE-1:0] b,
                                               input logic [WIDE-1:0] c);
    return {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
  endfunction

  // Partial products of radix-4 Booth digits, reduced to a sum and a carry word.
  // A negative digit takes the complement, and its +1 enters at the digit's
  // own weight through carry_in.
  function automatic logic [2*WIDE-1:0] booth(input logic [24:0] factor, input logic [2:0] neg,
                                            input logic [2:0] one, input logic [2:0] two);
    logic [WIDE-1:0]   term[3];
    logic [WIDE-1:0]   carry_in;
    logic [2*WIDE-1:0] first;
    for (int k = 0; k < 3; k++) begin
      term[k] = two[k] ? {6'd0, factor, 1'b0} : one[k] ? {7'd0, factor} : '0;
      term[k] = (neg[k] ? ~term[k] : term[k]) << (2 * k);
    end
    carry_in = {27'd0, neg[2], 1'b0, neg[1], 1'b0, neg[0]};
    first = compress(term[0], term[1], term[2]);
    return compress(first[2*WIDE-1:WIDE], first[WIDE-1:0], carry_in);
  endfunction

  // INCREMENTS
  // The error is registered as three radix-4 Booth digits, and its products are
  // kept as carry-save pairs. The adders that finish them are merged with the
  // accumulator's own, so neither the ones count nor a multiplier shares a cycle
  // with a carry chain.
  always_comb
    for (int k = 0; k < 3; k++) begin
      high[k]   = e[2 * k + 1];
      middle[k] = e[2 * k];
      low[k]    = (k == 0) ? 1'b0 : e[2 * k - 1];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      digit_neg <= '0;
      digit_one <= 3'b001;
      digit_two <= '0;
    end else begin
      digit_neg <= high & ~(middle & low);
      digit_one <= middle ^ low;
      digit_two <= (high & ~middle & ~low) | (~high & middle & low);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_i   <= '0;
      step_sum <= '0;
    end else begin
      step_i   <= booth({1'b0, gki}, digit_neg, digit_one, digit_two);
      step_sum <= booth(gsum, digit_neg, digit_one, digit_two);
    end

  // ACCUMULATOR
  // Sums wrap at 32 bits and are read as signed. No true sum reaches 2^31.
  assign acc_wide     = {6'd0, acc};
  assign residue_wide = {12'd0, residue};
  assign acc_pair     = compress(acc_wide, step_i[2*WIDE-1:WIDE], step_i[WIDE-1:0]);
  assign acc_sum      = acc_pair[2*WIDE-1:WIDE] + acc_pair[WIDE-1:0];
  assign acc_low      = acc_sum[WIDE-1];
  assign acc_high     = !acc_sum[WIDE-1] && (acc_sum[WIDE-2:26] != 0);
  assign acc_next     = acc_low ? 26'd0 : acc_high ? TOP : acc_sum[25:0];

  // OUTPUT AND SIGMA-DELTA
  // y = clamp(acc_next + G KP e) is formed as acc + G (KP + KI) e beside the
  // accumulator, so one adder lies between the increments and the fine code.
  // When the accumulator meets a rail, e has the sign that drove it there, so
  // y lies on the same rail and the unclamped sum is not needed.
  assign y_pair = compress(acc_wide, step_sum[2*WIDE-1:WIDE], step_sum[WIDE-1:0]);
  assign z_pair = compress(y_pair[2*WIDE-1:WIDE], y_pair[WIDE-1:0], residue_wide);
  assign y_sum  = y_pair[2*WIDE-1:WIDE] + y_pair[WIDE-1:0];
  assign z_sum  = z_pair[2*WIDE-1:WIDE] + z_pair[WIDE-1:0];
  assign y_low  = acc_low || y_sum[WIDE-1];
  assign y_high = !y_low && (acc_high || y_sum[WIDE-2:26] != 0);
  assign held   = y_low || y_high;
  assign y_next = y_low ? 26'd0 : y_high ? TOP : y_sum[25:0];

  // At a rail of y the code sits on the rail and the residue holds. Between 63
  // and 64 the carry is dropped, because there is no code 64.
  assign code_next = !run                ? preset[21:16] :
                     y_low               ? 6'd0 :
                     y_high || z_sum[26] ? 6'd63 :
                                           z_sum[25:20];

  // STATE
  // The accumulator follows the preset while the loop is held, so the first
  // running edge starts from it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc     <= '0;
      residue <= '0;
      code    <= 6'd32;
      y       <= 22'd32 << 16;
    end else begin
      acc     <= run ? acc_next : {preset, 4'd0};
      residue <= !run ? 20'd0 : held ? residue : z_sum[19:0];
      code    <= code_next;
      y       <= run ? y_next[25:4] : preset;
    end

endmodule
