// Self-checking bench of the PI filter and its gain pipeline against a bit-exact model.
`timescale 1ns / 1ps

module tb_pi_filter;

  localparam int     FRAC = 19;
  localparam longint TOP  = longint'(64) << FRAC;
  localparam longint GAIN_MAX = (longint'(1) << 17) - 1;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               run = 1'b0;
  logic               integrate = 1'b0;
  logic               load = 1'b0;
  logic        [22:0] load_value = '0;
  logic               acquire = 1'b0;
  logic        [15:0] kp = 16'd0;
  logic        [15:0] ki = 16'd0;
  logic        [15:0] kp_acq = 16'd0;
  logic        [15:0] ki_acq = 16'd0;
  logic        [15:0] gain = 16'd4096;
  logic signed [3:0]  offset = '0;
  logic        [19:0] select = 20'd1 << 9;
  logic        [3:0]  share_early = 4'd8;
  logic        [6:0]  code_next;
  logic        [6:0]  code;
  logic        [22:0] y;
  logic        [6:0]  acc_code;
  logic               acc_top;
  logic               acc_bottom;
  int                 errors = 0;
  int                 seed = 7;

  pll_pi_filter dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .run        (run),
      .integrate  (integrate),
      .load       (load),
      .load_value (load_value),
      .acquire    (acquire),
      .kp         (kp),
      .ki         (ki),
      .kp_acq     (kp_acq),
      .ki_acq     (ki_acq),
      .gain       (gain),
      .offset     (offset),
      .select     (select),
      .share_early(share_early),
      .code_next  (code_next),
      .code       (code),
      .y          (y),
      .acc_code   (acc_code),
      .acc_top    (acc_top),
      .acc_bottom (acc_bottom)
  );

  always #5 clk = ~clk;

  // MODEL
  // G K is saturated and cut to 16 fractional bits once, and reaches the
  // rows five edges after the inputs that formed it. A row holds the share of
  // the compare sampled on the edge after it, which the bench gives a cycle
  // ahead as the TDC's dither does. y takes the accumulator before its
  // integral step, and a sum of exactly 64 takes the case of the upper rail.
  localparam int DEPTH = 4;

  longint gain_p_stage[DEPTH];
  longint gain_i_stage[DEPTH];
  longint table_p = 0;
  longint table_i = 0;
  longint share_p = 0;
  longint share_i = 0;
  longint row_p[20];
  longint row_i[20];
  longint model_acc = longint'(32) << FRAC;
  longint model_residue = 0;
  longint model_code = 32;
  longint model_y_reg = longint'(32) << 16;

  initial
    for (int k = 0; k < 20; k++) begin
      row_p[k] = 0;
      row_i[k] = 0;
      if (k < DEPTH) begin
        gain_p_stage[k] = 0;
        gain_i_stage[k] = 0;
      end
    end

  function automatic longint clamp(input longint value);
    if (value < 0) return 0;
    if (value > TOP) return TOP;
    return value;
  endfunction

  function automatic longint gain_product(input longint value);
    return ((value >> 12) > GAIN_MAX) ? GAIN_MAX : value >> 12;
  endfunction

  function automatic longint row(input longint share, input longint product, input int index);
    if (index == 18) return 136 * product;
    if (index == 19) return -136 * product;
    return share + 16 * (index - 9) * product;
  endfunction

  function automatic int index_of(input logic [19:0] bits);
    for (int k = 0; k < 20; k++)
      if (bits[k]) return k;
    return -1;
  endfunction

  always @(posedge clk) begin
    longint step_p;
    longint step_i;
    longint shift;
    longint y_sum;
    longint z;
    longint value;
    int     index;
    index  = index_of(select);
    step_p = row_p[index];
    step_i = row_i[index];
    shift  = longint'(offset) <<< FRAC;
    if (load) begin
      value         = (load_value > (23'd64 << 16)) ? (longint'(64) << 16) : longint'(load_value);
      model_acc     = value << (FRAC - 16);
      model_y_reg   = value;
      model_residue = 0;
      model_code    = value >> 16;
    end else if (run) begin
      y_sum = model_acc + step_p + shift;
      if (integrate) model_acc = clamp(model_acc + step_i);
      if (y_sum >= TOP) begin
        model_y_reg = longint'(64) << 16;
        model_code  = 64;
      end else if (y_sum < 0) begin
        model_y_reg = 0;
        model_code  = 0;
      end else begin
        z             = y_sum + model_residue;
        model_y_reg   = y_sum >> (FRAC - 16);
        model_code    = (z >= TOP) ? 64 : z >> FRAC;
        model_residue = z & ((longint'(1) << FRAC) - 1);
      end
    end

    // PIPELINE, later stages first
    for (int k = 0; k < 20; k++) begin
      row_p[k] = row(share_p, table_p, k);
      row_i[k] = row(share_i, table_i, k);
    end
    share_p = gain_p_stage[DEPTH-1] * share_early;
    share_i = gain_i_stage[DEPTH-1] * share_early;
    table_p = gain_p_stage[DEPTH-1];
    table_i = gain_i_stage[DEPTH-1];
    for (int k = DEPTH - 1; k > 0; k--) begin
      gain_p_stage[k] = gain_p_stage[k-1];
      gain_i_stage[k] = gain_i_stage[k-1];
    end
    gain_p_stage[0] = gain_product(longint'(gain) * (acquire ? kp_acq : kp));
    gain_i_stage[0] = gain_product(longint'(gain) * (acquire ? ki_acq : ki));
  end

  always @(negedge clk)
    if (rst_n === 1'b1)
      if (longint'(dut.acc) != model_acc || longint'(y) != model_y_reg || longint'(code) != model_code) begin
        if (errors < 20)
          $display("ERROR at %0t: acc %0d y %0d code %0d, model %0d %0d %0d", $time, dut.acc, y, code, model_acc,
                   model_y_reg, model_code);
        errors++;
      end

  // STIMULUS
  // Every error that a compare can give: j ones with every dither share, and
  // now and then the frequency aid's +17 or -17.
  task automatic random_errors(input int cycles, input int bias);
    for (int n = 0; n < cycles; n++) begin
      int index;
      int word;
      @(negedge clk);
      index = $urandom(seed) % 18;
      if (bias > 0 && index < 9) index = 17 - index;
      if (bias < 0 && index > 8) index = 17 - index;
      if ($urandom(seed) % 16 == 0) index = (bias < 0 || (bias == 0 && $urandom(seed) % 2)) ? 19 : 18;
      select = 20'd1 << index;
      word = $urandom(seed) % 9;
      share_early = (word == 8) ? 4'd8 : {~3'(word), 1'b1};
    end
  endtask

  int top_seen = 0;
  int bottom_seen = 0;
  always @(posedge clk) begin
    if (acc_top) top_seen++;
    if (acc_bottom) bottom_seen++;
  end

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;

    // G 1.0 AND THE DESIGN GAINS
    @(negedge clk);
    run = 1'b1;
    integrate = 1'b1;
    kp = 16'd8561;
    ki = 16'd66;
    random_errors(200, 0);

    // G 1.7, LARGE GAINS, BOTH RAILS
    gain = 16'd6963;
    kp = 16'd40000;
    ki = 16'd9000;
    random_errors(300, 1);
    random_errors(600, -1);
    random_errors(300, 0);

    // ACQUISITION GAINS
    acquire = 1'b1;
    kp_acq = 16'd21000;
    ki_acq = 16'd3000;
    random_errors(200, 0);
    acquire = 1'b0;

    // GAINS CHANGED EVERY FEW CYCLES
    for (int n = 0; n < 40; n++) begin
      gain = 16'($urandom(seed) % 12000 + 1000);
      kp = 16'($urandom(seed));
      ki = 16'($urandom(seed) % 8192);
      acquire = $urandom(seed) % 2;
      random_errors(1 + $urandom(seed) % 6, 0);
    end
    acquire = 1'b0;

    // SATURATED PRODUCTS
    // G KP saturates, G KI does not.
    gain = 16'hFFFF;
    kp = 16'hFFFF;
    ki = 16'd600;
    random_errors(200, 0);
    gain = 16'd6963;
    kp = 16'd40000;
    ki = 16'd9000;

    // FROZEN INTEGRATOR WITH A SQUARE WAVE
    integrate = 1'b0;
    for (int n = 0; n < 64; n++) begin
      @(negedge clk);
      offset = ((n / 4) % 2) ? -4'sd4 : 4'sd4;
      select = 20'd1 << (7 + $urandom(seed) % 4);
      share_early = {~3'($urandom(seed)), 1'b1};
    end
    offset = '0;
    integrate = 1'b1;

    // LOADS AND A HELD LOOP
    @(negedge clk);
    load = 1'b1;
    load_value = 23'h2DB333;
    @(negedge clk);
    load_value = 23'h7FFFFF;
    @(negedge clk);
    load = 1'b0;
    run = 1'b0;
    random_errors(20, 0);
    run = 1'b1;
    random_errors(300, -1);

    if (top_seen == 0 || bottom_seen == 0) begin
      $display("ERROR the accumulator did not reach both rails");
      errors++;
    end
    if (errors == 0) $display("PASS tb_pi_filter");
    else $fatal(1, "FAIL tb_pi_filter: %0d errors", errors);
    $finish;
  end

endmodule
