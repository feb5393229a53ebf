// Self-checking bench of the lock detector thresholds.
`timescale 1ns / 1ps

module tb_lock_detect;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              clear = 1'b0;
  logic signed [9:0] e = '0;
  logic              end_code = 1'b0;
  logic              lock;
  logic              loss;
  logic              settled;
  int                errors = 0;

  pll_lock_detect dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .clear   (clear),
      .e       (e),
      .end_code(end_code),
      .lock    (lock),
      .loss    (loss),
      .settled (settled)
  );

  always #5 clk = ~clk;

  task automatic expect_flags(input logic lock_wanted, input logic loss_wanted, input logic settled_wanted,
                              input string moment);
    if (lock !== lock_wanted || loss !== loss_wanted || settled !== settled_wanted) begin
      $display("ERROR %s: lock %b loss %b settled %b", moment, lock, loss, settled);
      errors++;
    end
  endtask

  // One error a cycle, set after the falling edge and taken on the rising one.
  task automatic apply(input int eighths, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      e = 10'(eighths);
      @(posedge clk);
    end
    #1;
  endtask

  task automatic restart();
    @(negedge clk);
    clear = 1'b1;
    @(posedge clk);
    #1 clear = 1'b0;
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;

    // LOCK AFTER 64 CYCLES WITH ABS(E) <= 1.5
    restart();
    apply(12, 63);
    expect_flags(0, 0, 1, "63 cycles at +1.5");
    apply(-12, 1);
    expect_flags(1, 0, 1, "64 cycles at 1.5");
    restart();
    apply(12, 40);
    apply(13, 1);
    apply(-7, 63);
    expect_flags(0, 0, 1, "63 cycles after one at 1.625");
    apply(-7, 1);
    expect_flags(1, 0, 1, "64 cycles after one at 1.625");

    // PULL-IN SETTLED AFTER 32 CYCLES WITH ABS(E) <= 3, NO END CODE
    restart();
    apply(24, 31);
    expect_flags(0, 0, 0, "31 cycles at 3");
    apply(-24, 1);
    expect_flags(0, 0, 1, "32 cycles at 3");
    restart();
    end_code = 1'b1;
    apply(8, 40);
    expect_flags(0, 0, 0, "end codes");
    end_code = 1'b0;
    restart();
    apply(25, 40);
    expect_flags(0, 0, 0, "40 cycles at 3.125");

    // LOSS AFTER 8 OF 16 CYCLES WITH ABS(E) >= 9
    restart();
    for (int n = 0; n < 7; n++) begin
      apply(72, 1);
      apply(71, 1);
    end
    apply(0, 2);
    apply(0, 1);
    expect_flags(0, 0, 0, "7 of 16 at 9");
    restart();
    for (int n = 0; n < 8; n++) begin
      apply(-72, 1);
      apply(8, 1);
    end
    if (!loss) begin
      $display("ERROR 8 of 16 at -9 gives no loss");
      errors++;
    end
    restart();
    apply(71, 16);
    if (loss) begin
      $display("ERROR 16 cycles at 8.875 give a loss");
      errors++;
    end

    if (errors == 0) $display("PASS tb_lock_detect");
    else $fatal(1, "FAIL tb_lock_detect: %0d errors", errors);
    $finish;
  end

endmodule
