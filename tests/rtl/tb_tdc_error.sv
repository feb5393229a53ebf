// Self-checking bench of the TDC error over every q pattern.
`timescale 1ns / 1ps

module tb_tdc_error;

  logic        [16:0] q;
  logic signed [5:0]  e;
  int errors = 0;

  pll_tdc_error dut (.q(q), .e(e));

  task automatic expect_e(input logic [16:0] pattern, input int value);
    q = pattern;
    #1;
    if (e !== value) begin
      $display("ERROR q=%b e=%0d expected %0d", pattern, e, value);
      errors++;
    end
  endtask

  initial begin
    // KNOWN CODES
    expect_e(17'h00000, -17);           // div late or missing
    expect_e(17'h1FFFF, 17);            // div early
    expect_e(17'h000FF, -1);            // eight ones, just late
    expect_e(17'h001FF, 1);             // nine ones, just early
    expect_e(17'h00001, -15);
    expect_e(17'h10000, -15);           // one stray bit counts like any other

    // EVERY PATTERN
    for (int pattern = 0; pattern < (1 << 17); pattern++) begin
      q = pattern[16:0];
      #1;
      if (e == 0 || e[0] !== 1'b1 || e > 17 || e < -17 || e !== 2 * $countones(q) - 17) begin
        if (errors < 10) $display("ERROR q=%b e=%0d", q, e);
        errors++;
      end
    end

    if (errors == 0) $display("PASS tb_tdc_error");
    else $fatal(1, "FAIL tb_tdc_error: %0d errors", errors);
    $finish;
  end

endmodule
