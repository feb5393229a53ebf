// Self-checking bench of the PI filter against hand-computed sequences.
`timescale 1ns / 1ps

module tb_pi_filter;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               run = 1'b0;
  logic        [21:0] preset = 22'd0;
  logic        [15:0] kp = 16'd11141;
  logic        [15:0] ki = 16'd131;
  logic        [15:0] gain = 16'd4096;
  logic signed [5:0]  e = 6'sd1;
  logic        [5:0]  code_next;
  logic        [5:0]  code;
  logic        [21:0] y;
  int errors = 0;

  // Error sequence and the y (6.16) expected after each running edge
  int          count;
  int          errs[0:15];
  logic [21:0] expected[0:15];

  pll_pi_filter dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .run      (run),
      .preset   (preset),
      .kp       (kp),
      .ki       (ki),
      .gain     (gain),
      .e        (e),
      .code_next(code_next),
      .code     (code),
      .y        (y)
  );

  always #5 clk = ~clk;

  // An error reaches the accumulator on the second edge after it is read, so
  // each error is applied two edges ahead of the edge that uses it. The hold
  // before the run lets new gains through the serial products.
  task automatic play(input logic [21:0] start);
    run = 1'b0;
    preset = start;
    e = errs[0];
    repeat (25) @(negedge clk);
    if (y !== start) begin
      $display("ERROR held y %h, expected %h", y, start);
      errors++;
    end
    e = (count > 1) ? errs[1] : 6'sd1;
    @(negedge clk);
    run = 1'b1;
    for (int j = 0; j < count; j++) begin
      e = (j + 2 < count) ? errs[j + 2] : 6'sd1;
      @(negedge clk);
      if (y !== expected[j]) begin
        $display("ERROR step %0d, e=%0d: y %0d (%f) expected %0d (%f)", j, errs[j], y, y / 65536.0,
                 expected[j], expected[j] / 65536.0);
        errors++;
      end
    end
    run = 1'b0;
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 if (y !== 22'd32 << 16 || code !== 6'd32) begin
      $display("ERROR reset y %h code %0d", y, code);
      errors++;
    end
    #20 rst_n = 1'b1;

    // G = 2.0, KP = 0.25, KI = 0.0625, so G KP = 0.5 and G KI = 0.125
    gain = 16'd8192;
    kp   = 16'd16384;
    ki   = 16'd4096;

    // STEP RESPONSE FROM 32.0
    count = 4;
    errs[0] = 3;   expected[0] = 22'd2220032;   // acc 32.375, y 33.875
    errs[1] = -5;  expected[1] = 22'd1916928;   // acc 31.75, y 29.25
    errs[2] = 17;  expected[2] = 22'd2777088;   // acc 33.875, y 42.375
    errs[3] = -1;  expected[3] = 22'd2179072;   // acc 33.75, y 33.25
    play(22'd32 << 16);

    // TOP RAIL
    // The rail is 64 - 2^-20. A wound-up accumulator would still read the rail after the last step.
    count = 3;
    errs[0] = 17;  expected[0] = 22'h3F_FFFF;   // acc 64.125 held at the rail, y at the rail
    errs[1] = 17;  expected[1] = 22'h3F_FFFF;
    errs[2] = -1;  expected[2] = 22'd4153343;   // acc 63.875 - 2^-20, y 63.375 - 2^-20
    play(22'd62 << 16);

    // BOTTOM RAIL
    count = 3;
    errs[0] = -17; expected[0] = 22'd0;         // acc 0, y 0
    errs[1] = -17; expected[1] = 22'd0;
    errs[2] = 1;   expected[2] = 22'd40960;     // acc 0.125, y 0.625
    play(22'd1 << 16);

    // FRACTIONS BELOW 2^-16
    // G = 1.5 with KP = 0.17 and KI = 0.002 gives G KP = 267384 and G KI = 3144 in units of 2^-20.
    gain = 16'd6144;
    kp   = 16'd11141;
    ki   = 16'd131;
    count = 4;
    errs[0] = 1;   expected[0] = 22'd2114060;   // y 32 + 270528 units
    errs[1] = 1;   expected[1] = 22'd2114256;   // y 32 + 273672 units, floored
    errs[2] = -1;  expected[2] = 22'd2080637;   // y 32 - 264240 units
    errs[3] = -3;  expected[3] = 22'd2046624;   // y 32 - 808440 units, floored
    play(22'd32 << 16);

    // PRESET ABOVE 63
    count = 1;
    errs[0] = -1;  expected[0] = 22'd4144628;   // y 63.5 - 270528 units
    play(22'h3F_8000);

    // PRODUCTS OF EVERY ERROR
    // The carry-save pairs must add up to e times the gain products exactly,
    // including the largest gains the registers allow.
    for (int g = 0; g < 2; g++) begin
      gain = g ? 16'hFFFF : 16'd6144;
      kp   = g ? 16'hFFFF : 16'd11141;
      ki   = g ? 16'hFFFF : 16'd131;
      repeat (25) @(negedge clk);
      for (int value = -17; value <= 17; value += 2) begin
        longint product_i;
        longint product_sum;
        e = value;
        repeat (2) @(negedge clk);
        product_i   = longint'($signed(dut.step_i[63:32] + dut.step_i[31:0]));
        product_sum = longint'($signed(dut.step_sum[63:32] + dut.step_sum[31:0]));
        if (product_i != value * longint'(dut.gki) || product_sum != value * longint'(dut.gsum)) begin
          $display("ERROR e=%0d: products %0d %0d, expected %0d %0d", value, product_i, product_sum,
                   value * longint'(dut.gki), value * longint'(dut.gsum));
          errors++;
        end
      end
    end

    if (errors == 0) $display("PASS tb_pi_filter");
    else $fatal(1, "FAIL tb_pi_filter: %0d errors", errors);
    $finish;
  end

endmodule
