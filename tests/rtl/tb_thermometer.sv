// Self-checking bench of the fine thermometer decoder over codes 0 to 64.
`timescale 1ns / 1ps

module tb_thermometer;

  logic [6:0]  code;
  logic [63:0] lines;
  logic [63:0] expected;
  int          errors = 0;

  pll_thermometer dut (.code(code), .lines(lines));

  initial begin
    for (int value = 0; value <= 64; value++) begin
      code = 7'(value);
      expected = (value == 64) ? '1 : (64'd1 << value) - 64'd1;
      #1;
      if (lines !== expected) begin
        $display("ERROR code %0d gives %h", value, lines);
        errors++;
      end
    end

    if (errors == 0) $display("PASS tb_thermometer");
    else $fatal(1, "FAIL tb_thermometer: %0d errors", errors);
    $finish;
  end

endmodule
