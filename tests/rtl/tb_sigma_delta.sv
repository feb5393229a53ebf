// Self-checking bench of the fine-code sigma-delta, run through the filter with zero gains.
`timescale 1ns / 1ps

module tb_sigma_delta;

  localparam int CYCLES = 1024;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               run = 1'b0;
  logic        [21:0] preset = 22'd0;
  logic signed [5:0]  e = 6'sd1;
  logic        [5:0]  code_next;
  logic        [5:0]  code;
  logic        [21:0] y;
  int errors = 0;

  pll_pi_filter dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .run      (run),
      .preset   (preset),
      .kp       (16'd0),
      .ki       (16'd0),
      .gain     (16'd4096),
      .e        (e),
      .code_next(code_next),
      .code     (code),
      .y        (y)
  );

  always #5 clk = ~clk;

  // Mean over 1024 edges within 1/1024 of the level, and every code the integer
  // part or the one above.
  task automatic check_mean(input logic [21:0] value);
    longint sum = 0;
    longint target;
    int low;
    int high;
    run = 1'b0;
    preset = value;
    @(negedge clk);
    run = 1'b1;
    low  = value[21:16];
    high = (value[15:0] != 0) ? low + 1 : low;
    for (int n = 0; n < CYCLES; n++) begin
      @(negedge clk);
      sum += code;
      e = -e;
      if (code < low || code > high) begin
        if (errors < 10) $display("ERROR level %h code %0d", value, code);
        errors++;
      end
    end
    target = longint'(value);
    if (sum * 64 - target > 64 || target - sum * 64 > 64) begin
      $display("ERROR level %h mean %f", value, real'(sum) / CYCLES);
      errors++;
    end
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // Wait for the gain products to reach zero
    repeat (25) @(negedge clk);

    // HELD CODE
    preset = 22'h2B_C000;               // 43.75
    repeat (3) @(negedge clk);
    if (code !== 6'd43 || y !== 22'h2B_C000) begin
      $display("ERROR held code %0d, y %h", code, y);
      errors++;
    end

    // MEAN OVER 1024 EDGES
    check_mean(22'h20_0000);            // 32.0
    check_mean(22'h20_0001);            // 32 + 1/65536
    check_mean(22'h0A_4000);            // 10.25
    check_mean(22'h0A_8000);            // 10.5
    check_mean(22'h00_5555);            // 0.3333
    check_mean(22'h1F_FFFF);            // 31.99998
    check_mean(22'h3E_E666);            // 62.9
    check_mean(22'h3F_0000);            // 63.0

    // TOP CODE
    // Above 63.0 the carry is dropped, so the code holds at 63 instead of wrapping.
    run = 1'b0;
    preset = 22'h3F_8000;
    @(negedge clk);
    run = 1'b1;
    repeat (64) begin
      @(negedge clk);
      if (code !== 6'd63) begin
        $display("ERROR level 63.5 code %0d", code);
        errors++;
      end
    end

    if (errors == 0) $display("PASS tb_sigma_delta");
    else $fatal(1, "FAIL tb_sigma_delta: %0d errors", errors);
    $finish;
  end

endmodule
