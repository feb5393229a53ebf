// Reset test of the loop controller that fails on any unknown output.
`timescale 1ns / 1ps

module tb_reset;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic [16:0] q = 17'h001FF;
  logic        div = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [4:0]  coarse;
  logic [63:0] fine;
  logic [4:0]  p;
  logic [2:0]  s;
  logic [1:0]  trim;
  logic        bias_en;
  logic        locked;
  logic        cal_fail;
  logic [2:0]  dither;
  logic        div_rst_n;

  logic        clock_on = 1'b0;
  int          unknown_bits = 0;
  int          errors = 0;

  pll_ctrl dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .q       (q),
      .div     (div),
      .psel    (psel),
      .penable (penable),
      .pwrite  (pwrite),
      .paddr   (paddr),
      .pwdata  (pwdata),
      .prdata  (prdata),
      .pready  (pready),
      .pslverr (pslverr),
      .coarse  (coarse),
      .fine    (fine),
      .p       (p),
      .s       (s),
      .trim    (trim),
      .bias_en (bias_en),
      .locked  (locked),
      .cal_fail(cal_fail),
      .dither  (dither),
      .div_rst_n(div_rst_n)
  );

  always #5 if (clock_on) clk_ref = ~clk_ref;
  always #1.7 if (clock_on) div = ~div;

  logic [132:0] outputs;
  assign outputs = {prdata, pready, pslverr, coarse, fine, p, s, trim, bias_en, locked, cal_fail, dither, div_rst_n};

  // Unknown or floating bits on every output, and the reset values.
  task automatic check(input string moment, input logic released);
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        if (unknown_bits < 10) $display("ERROR %s: output bit %0d is %b", moment, k, outputs[k]);
        unknown_bits++;
      end
    if (coarse !== 5'd16 || fine !== 64'h0000_0000_FFFF_FFFF || p !== 5'd15 || s !== 3'd1 || trim !== 2'd0 ||
        bias_en !== 1'b0 || locked !== 1'b0 || cal_fail !== 1'b0 || pready !== 1'b1 || pslverr !== 1'b0 ||
        prdata !== 32'd0 || dither !== 3'd0 || div_rst_n !== released) begin
      $display("ERROR %s: reset values", moment);
      errors++;
    end
  endtask

  initial begin
    // ASSERTION WITHOUT A CLOCK
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check("reset asserted, no clock", 1'b0);

    // CLOCKS IN RESET
    clock_on = 1'b1;
    #50 check("reset with clocks", 1'b0);

    // RELEASE
    @(negedge clk_ref) rst_n = 1'b1;
    #50 check("after release", 1'b1);

    // RESET WHILE RUNNING
    @(negedge clk_ref);
    psel = 1'b1;
    pwrite = 1'b1;
    pwdata = 32'hF;
    @(negedge clk_ref) penable = 1'b1;
    @(negedge clk_ref);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    q = 17'h1FFFF;
    #200;
    if (bias_en !== 1'b1 || p !== 5'd16) begin
      $display("ERROR loop did not start before the second reset");
      errors++;
    end
    #2.3 rst_n = 1'b0;
    #1 check("second reset", 1'b0);
    @(negedge clk_ref) rst_n = 1'b1;
    #50 check("after second release", 1'b1);

    $display("reset_unknowns = %0d", unknown_bits);
    if (unknown_bits == 0 && errors == 0) $display("PASS tb_reset");
    else $fatal(1, "FAIL tb_reset: %0d unknown bits, %0d errors", unknown_bits, errors);
    $finish;
  end

endmodule
