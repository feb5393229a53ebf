// Self-checking bench of the fine-line thermometer decoder.
`timescale 1ns / 1ps

module tb_thermometer;

  logic [5:0]  code;
  logic [63:0] lines;
  int errors = 0;

  pll_thermometer dut (.code(code), .lines(lines));

  task automatic expect_lines(input logic [5:0] value, input logic [63:0] pattern);
    code = value;
    #1;
    if (lines !== pattern) begin
      $display("ERROR code %0d lines %h expected %h", value, lines, pattern);
      errors++;
    end
  endtask

  initial begin
    // KNOWN CODES
    expect_lines(6'd0, 64'h0000_0000_0000_0000);
    expect_lines(6'd1, 64'h0000_0000_0000_0001);
    expect_lines(6'd32, 64'h0000_0000_FFFF_FFFF);
    expect_lines(6'd63, 64'h7FFF_FFFF_FFFF_FFFF);

    // EVERY CODE
    for (int value = 0; value < 64; value++)
      expect_lines(value[5:0], (64'd1 << value) - 64'd1);

    if (errors == 0) $display("PASS tb_thermometer");
    else $fatal(1, "FAIL tb_thermometer: %0d errors", errors);
    $finish;
  end

endmodule
