// Self-checking bench of the TDC error over every ones count, dither word and aid.
`timescale 1ns / 1ps

module tb_tdc_error;

  logic        [4:0] ones;
  logic        [2:0] d;
  logic              subtract;
  logic              aid;
  logic        [1:0] slip_sign;
  logic signed [5:0] e;
  logic signed [9:0] e_fine;
  logic              end_code;
  int                errors = 0;

  pll_tdc_error dut (
      .ones     (ones),
      .end_code (end_code),
      .d        (d),
      .subtract (subtract),
      .aid      (aid),
      .slip_sign(slip_sign),
      .e        (e),
      .e_fine   (e_fine)
  );

  task automatic check(input int expected_fine, input string what);
    #1;
    if (e_fine !== 10'(expected_fine)) begin
      if (errors < 20) $display("ERROR %s: ones %0d d %0d gives %0d eighths, expected %0d", what, ones, d, e_fine,
                                expected_fine);
      errors++;
    end
  endtask

  initial begin
    for (int count = 0; count <= 17; count++) begin
      ones      = 5'(count);
      end_code  = count == 0 || count == 17;
      aid       = 1'b0;
      slip_sign = 2'b00;

      // PLAIN ERROR
      subtract = 1'b0;
      d        = 3'd5;
      #1;
      if (e !== 6'(2 * count - 17) || e == 0) begin
        $display("ERROR ones %0d gives e %0d", count, e);
        errors++;
      end
      check(8 * (2 * count - 17), "without dither");

      // DITHER TAKEN OUT
      // d/8 of a step on the reference raises q, so (2d - 7)/8 half steps come off.
      subtract = 1'b1;
      for (int word = 0; word < 8; word++) begin
        d = 3'(word);
        check(8 * (2 * count - 17) - (2 * word - 7), "with dither");
      end

      // FREQUENCY AID
      subtract  = 1'b0;
      aid       = 1'b1;
      slip_sign = 2'b01;
      check((count == 0 || count == 17) ? 136 : 8 * (2 * count - 17), "aid ahead");
      slip_sign = 2'b10;
      check((count == 0 || count == 17) ? -136 : 8 * (2 * count - 17), "aid behind");
      slip_sign = 2'b00;
      check(8 * (2 * count - 17), "aid without slips");
    end

    if (errors == 0) $display("PASS tb_tdc_error");
    else $fatal(1, "FAIL tb_tdc_error: %0d errors", errors);
    $finish;
  end

endmodule
