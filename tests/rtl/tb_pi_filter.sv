// Self-checking bench of the PI filter against a bit-exact model.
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
  logic signed [4:0]  m = '0;
  logic        [3:0]  r = 4'd8;
  logic signed [9:0]  e;
  logic        [6:0]  code_next;
  logic        [6:0]  code;
  logic        [22:0] y;
  logic        [6:0]  acc_code;
  logic               acc_top;
  logic               acc_bottom;
  int                 errors = 0;
  int                 seed = 7;

  pll_pi_filter dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .run       (run),
      .integrate (integrate),
      .load      (load),
      .load_value(load_value),
      .acquire   (acquire),
      .kp        (kp),
      .ki        (ki),
      .kp_acq    (kp_acq),
      .ki_acq    (ki_acq),
      .gain      (gain),
      .offset    (offset),
      .e         (e),
      .code_next (code_next),
      .code      (code),
      .y         (y),
      .acc_code  (acc_code),
      .acc_top   (acc_top),
      .acc_bottom(acc_bottom)
  );

  always #5 clk = ~clk;

  // MODEL
  // Products follow the inputs one edge late, as in the filter. Inside the
  // rails y takes G (KP + KI) as one product, truncated once. A sum of
  // exactly 64 takes the case of the upper rail.
  longint model_gain_p = 8175;
  longint model_gain_i = 84;
  longint model_gain_s = 8175 + 84;
  longint model_acc = longint'(32) << FRAC;
  longint model_y = longint'(32) << FRAC;
  longint model_residue = 0;
  longint model_code = 32;
  longint model_y_reg = longint'(32) << 16;

  function automatic longint clamp(input longint value);
    if (value < 0) return 0;
    if (value > TOP) return TOP;
    return value;
  endfunction

  function automatic longint gain_product(input longint value);
    return ((value >> 12) > GAIN_MAX) ? GAIN_MAX : value >> 12;
  endfunction

  always @(posedge clk) begin
    longint step_p;
    longint step_i;
    longint shift;
    longint sum;
    longint y_sum;
    longint z;
    longint value;
    step_p = model_gain_p * e;
    step_i = integrate ? model_gain_i * e : 0;
    shift  = longint'(offset) <<< FRAC;
    if (load) begin
      value         = (load_value > (23'd64 << 16)) ? (longint'(64) << 16) : longint'(load_value);
      model_acc     = value << (FRAC - 16);
      model_y_reg   = value;
      model_residue = 0;
      model_code    = value >> 16;
    end else if (run) begin
      sum = model_acc + step_i;
      if (sum >= TOP)   y_sum = TOP + step_p + shift;
      else if (sum < 0) y_sum = step_p + shift;
      else if (integrate) y_sum = model_acc + model_gain_s * e + shift;
      else              y_sum = sum + step_p + shift;
      model_acc     = clamp(sum);
      model_y       = clamp(y_sum);
      z             = model_y + model_residue;
      model_code    = z >> FRAC;
      model_residue = z & ((longint'(1) << FRAC) - 1);
      model_y_reg   = model_y >> (FRAC - 16);
    end
    model_gain_p = gain_product(longint'(gain) * (acquire ? kp_acq : kp));
    model_gain_i = gain_product(longint'(gain) * (acquire ? ki_acq : ki));
    model_gain_s = gain_product(longint'(gain) * (acquire ? kp_acq + ki_acq : kp + ki));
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
  // Every e that the error can take: 16 m - r with m from -8 to 9 and r from 1 to 15.
  assign e = 10'(16 * int'(m) - int'(r));

  task automatic random_errors(input int cycles, input int bias);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      m = 5'(int'($urandom(seed) % 18) - 8);
      r = 4'(1 + $urandom(seed) % 15);
      if (bias > 0 && m < 0) m = -m;
      if (bias < 0 && m > 0) m = -m;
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

    // G 1.0 AND THE RESET GAINS
    @(negedge clk);
    run = 1'b1;
    integrate = 1'b1;
    kp = 16'd8175;
    ki = 16'd84;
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

    // SATURATED PRODUCTS
    // G KP and G (KP + KI) saturate, G KI does not.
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
      m = 5'(int'($urandom(seed) % 5) - 2);
      r = 4'(1 + $urandom(seed) % 15);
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
