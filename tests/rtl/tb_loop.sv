// Closed-loop bench of the loop controller around a behavioural DCO, divider and TDC.
`timescale 1ns / 1fs

module tb_loop;

  // LOOP PARAMETERS
  localparam real PERIOD   = 10.0;        // reference, ns
  localparam int  N        = 32;
  localparam real KDCO     = 650.0e-6;    // GHz per fine LSB
  localparam real STEP     = 0.011;       // TDC step, ns
  localparam real LOCK     = 33.3;        // fine code that holds N times the reference
  localparam real F0       = 3.2 + LOCK * KDCO;  // GHz at fine code 0
  localparam int  CYCLES   = 3000;
  localparam int  SETTLED  = 200;         // final cycles that must read abs(e) <= 1

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic [16:0] q = 17'h000FF;
  logic        div = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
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

  int errors = 0;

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

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_ref);
    psel    = 1'b1;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk_ref);
    penable = 1'b1;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // DCO AND DIVIDER
  // The DCO phase, in DCO cycles, is integrated between reference edges at the
  // frequency of the fine code in force. A divider edge is due every N cycles.
  real         phase;
  real         phase_time;
  real         frequency;
  real         last_div;
  real         code_sum;
  logic [63:0] fine_copy;
  logic        running = 1'b0;

  function automatic real frequency_of(input logic [63:0] lines);
    logic [63:0] copy = lines;
    return F0 - KDCO * $countones(copy);
  endfunction

  always @(posedge clk_ref)
    if (running) begin
      real now;
      real due;
      #0.1;
      now = $realtime;
      phase = phase + frequency * (now - phase_time);
      phase_time = now;
      frequency = frequency_of(fine);
      due = now + (N * ($floor(phase / N) + 1) - phase) / frequency;
      if (due < now + PERIOD)
        fork
          divider_edge(due - now);
        join_none
    end

  task automatic divider_edge(input real delay);
    #(delay);
    div = 1'b1;
    last_div = $realtime;
    #1 div = 1'b0;
  endtask

  // TDC
  // Compares the reference edge, delayed by d/8 of a step, with the latest
  // divider edge and sets q on the falling edge. Thresholds sit at (k - 8)
  // steps, so q8 is the sign.
  int  ones_history[0:CYCLES-1];
  int  code_history[0:CYCLES-1];
  int  edge_index = 0;
  real reference_edge;

  int  d_compare;

  always @(posedge clk_ref) begin
    reference_edge = $realtime;
    d_compare      = dither;
  end

  always @(negedge clk_ref)
    if (running) begin
      real lead;
      lead = reference_edge - last_div;
      if (lead < -PERIOD / 2 || lead > PERIOD / 2) lead = -PERIOD;
      for (int k = 0; k < 17; k++) q[k] = (lead + d_compare * STEP / 8.0 > (k - 8) * STEP);
      fine_copy = fine;
      if (edge_index < CYCLES) begin
        ones_history[edge_index] = $countones(q);
        code_history[edge_index] = $countones(fine_copy);
      end
      edge_index++;
    end

  // One run from a preset code and a divider edge some steps early
  task automatic run_loop(input int preset_code, input real early, output int settle_edge, output real mean_code,
                          output int code_early);
    running = 1'b0;
    write_register(8'h00, 32'h4);
    write_register(8'h08, preset_code << 16);
    repeat (25) @(negedge clk_ref);
    @(posedge clk_ref);
    #0.1;
    phase_time = $realtime;
    frequency  = frequency_of(fine);
    phase      = N - (PERIOD - early - 0.1) * frequency;
    last_div   = $realtime - 0.1 - early;
    edge_index = 0;
    running    = 1'b1;
    write_register(8'h00, 32'h7);
    wait (edge_index == CYCLES);
    running = 1'b0;

    settle_edge = 0;
    for (int k = 0; k < CYCLES; k++)
      if (ones_history[k] < 8 || ones_history[k] > 9) settle_edge = k + 1;

    code_sum = 0.0;
    for (int k = CYCLES - SETTLED; k < CYCLES; k++) code_sum += code_history[k];
    mean_code  = code_sum / SETTLED;
    code_early = code_history[20];
  endtask

  // Settled, at the right mean code, and moved the right way at first
  task automatic judge(input int preset_code, input int settle_edge, input real mean_code, input int code_early);
    $display("from code %0d: code %0d after 20 edges, settled after %0d edges, mean code %f", preset_code,
             code_early, settle_edge, mean_code);
    if (settle_edge > CYCLES - SETTLED) begin
      $display("ERROR loop from code %0d did not settle", preset_code);
      errors++;
    end
    if (mean_code < LOCK - 0.05 || mean_code > LOCK + 0.05) begin
      $display("ERROR loop from code %0d settled at mean code %f", preset_code, mean_code);
      errors++;
    end
    if ((preset_code < LOCK) != (code_early > preset_code)) begin
      $display("ERROR loop from code %0d moved the wrong way", preset_code);
      errors++;
    end
  endtask

  initial begin
    int  settle_edge;
    int  code_early;
    real mean_code;

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // DCO FAST, CODE MUST RISE
    run_loop(30, 0.040, settle_edge, mean_code, code_early);
    judge(30, settle_edge, mean_code, code_early);

    // DCO SLOW, CODE MUST FALL
    run_loop(37, -0.040, settle_edge, mean_code, code_early);
    judge(37, settle_edge, mean_code, code_early);

    if (errors == 0) $display("PASS tb_loop");
    else $fatal(1, "FAIL tb_loop: %0d errors", errors);
    $finish;
  end

endmodule
