// Register map, start-in-track loop, latencies and gain events of the loop controller.
`timescale 1ns / 1ps

module tb_pll_ctrl;

  // REGISTER OFFSETS
  localparam logic [7:0] CTRL           = 8'h00;
  localparam logic [7:0] PRESET_COARSE  = 8'h04;
  localparam logic [7:0] PRESET_FINE    = 8'h08;
  localparam logic [7:0] KP             = 8'h0C;
  localparam logic [7:0] KI             = 8'h10;
  localparam logic [7:0] GAIN           = 8'h14;
  localparam logic [7:0] TRIM           = 8'h18;
  localparam logic [7:0] STATUS         = 8'h1C;
  localparam logic [7:0] FINE_NOW       = 8'h20;
  localparam logic [7:0] CODE_NOW       = 8'h24;
  localparam logic [7:0] KP_ACQ         = 8'h28;
  localparam logic [7:0] KI_ACQ         = 8'h2C;
  localparam logic [7:0] K_DESIGN       = 8'h30;
  localparam logic [7:0] COUNT_LSB      = 8'h34;
  localparam logic [7:0] BAND_LSB       = 8'h38;
  localparam logic [7:0] NORM_AMPLITUDE = 8'h3C;
  localparam logic [7:0] SEARCH_COUNT   = 8'h40;

  localparam logic [39:0] UNMAPPED = {8'hFC, 8'h44, 8'h0D, 8'h02, 8'h80};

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
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .q        (q),
      .div      (div),
      .psel     (psel),
      .penable  (penable),
      .pwrite   (pwrite),
      .paddr    (paddr),
      .pwdata   (pwdata),
      .prdata   (prdata),
      .pready   (pready),
      .pslverr  (pslverr),
      .coarse   (coarse),
      .fine     (fine),
      .p        (p),
      .s        (s),
      .trim     (trim),
      .bias_en  (bias_en),
      .locked   (locked),
      .cal_fail (cal_fail),
      .dither   (dither),
      .div_rst_n(div_rst_n)
  );

  // Rising edges at 5 ns plus a multiple of 10 ns, falling edges on the 10 ns grid.
  always #5 clk_ref = ~clk_ref;

  task automatic fail(input string message);
    if (errors < 20) $display("ERROR at %0.1f ns: %s", $realtime, message);
    errors++;
  endtask

  // APB
  // Setup and access phases start on falling edges. The response is sampled
  // one nanosecond into the access phase and the transfer ends on the rising edge.
  logic [31:0] read_data;
  logic        read_error;
  int          edges = 0;
  int          write_edge;

  always @(posedge clk_ref) edges++;

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_ref);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(negedge clk_ref);
    penable = 1'b1;
    #1;
    read_data  = prdata;
    read_error = pslverr;
    if (pready !== 1'b1) fail("pready low");
    @(posedge clk_ref);
    write_edge = edges;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    apb(1'b1, address, data);
    if (read_error !== 1'b0) fail($sformatf("pslverr on write to %h", address));
  endtask

  task automatic expect_register(input logic [7:0] address, input logic [31:0] value);
    apb(1'b0, address, 32'd0);
    if (read_error !== 1'b0) fail($sformatf("pslverr on read of %h", address));
    if (read_data !== value) fail($sformatf("register %h reads %h, expected %h", address, read_data, value));
  endtask

  // REFERENCE OF THE RUNNING LOOP
  // Valid for G = 1.0 with dither off, where the filter arithmetic is exact.
  // Values are in units of 2^-19 LSB. The q set after one falling edge is
  // sampled on the next rising edge and reaches y on the one after, and the
  // accumulator's step reaches y an edge later. q reads as its run of ones
  // from q0, so a bubble reads low. With the aid on, an end code reads +17 or
  // -17 with the slip sign of the cycle in which it was sampled.
  localparam int     FRAC = 19;
  localparam longint TOP  = longint'(64) << FRAC;

  bit          modelling = 1'b0;
  longint      model_acc;
  longint      model_y;
  longint      model_kp;
  longint      model_ki;
  longint      model_residue;
  longint      model_code;
  logic [16:0] q_last;
  logic        aid_last;
  logic [1:0]  slip_last;

  function automatic longint clamp(input longint value);
    if (value < 0) return 0;
    if (value > TOP) return TOP;
    return value;
  endfunction

  function automatic int error_of(input logic [16:0] pattern, input logic aid, input logic [1:0] slip);
    int run = 0;
    while (run < 17 && pattern[run]) run++;
    if (aid && (pattern == '0 || pattern == '1) && slip == 2'b01) return 136;
    if (aid && (pattern == '0 || pattern == '1) && slip == 2'b10) return -136;
    return 8 * (2 * run - 17);
  endfunction

  always @(posedge clk_ref) begin
    if (modelling) begin
      longint error;
      longint z;
      error         = error_of(q_last, aid_last, slip_last);
      model_y       = clamp(model_acc + model_kp * error);
      model_acc     = clamp(model_acc + model_ki * error);
      z             = model_y + model_residue;
      model_code    = z >> FRAC;
      model_residue = z & ((longint'(1) << FRAC) - 1);
    end
    q_last    = q;
    aid_last  = dut.aid;
    slip_last = dut.slip_sign;
  end

  logic [63:0] fine_copy;
  always @(negedge clk_ref)
    if (modelling) begin
      fine_copy = fine;
      if (fine !== ((model_code == 64) ? '1 : (64'd1 << model_code) - 64'd1))
        fail($sformatf("fine lines %h, model code %0d", fine, model_code));
      if (dut.end_code !== (q_last == '0 || q_last == '1)) fail($sformatf("end code %b for q %h", dut.end_code, q_last));
      if (longint'(dut.y) != (model_y >> (FRAC - 16)))
        fail($sformatf("y %h, model %h", dut.y, model_y >> (FRAC - 16)));
      if (int'(dut.e_fine) != error_of(q_last, aid_last, slip_last))
        fail($sformatf("e_fine %0d for q %h", dut.e_fine, q_last));
    end

  // DIVIDER RATIO ON THE FALLING EDGE
  int ratio_changes = 0;
  always @(p or s)
    if (rst_n === 1'b1) begin
      ratio_changes++;
      if (clk_ref !== 1'b0 || longint'($realtime * 1000.0) % 10000 != 0) fail("p or s changed away from a falling edge");
    end

  // DIVIDER
  int div_edges = 0;
  task automatic divider_burst(input real period, input int number);
    for (int n = 0; n < number; n++) begin
      #(period / 2) div = 1'b1;
      div_edges++;
      #(period / 2) div = 1'b0;
    end
  endtask

  // Rising edges from an event until the lines or y change
  task automatic edges_until_change(input bit watch_y, output int count);
    logic [63:0] lines_before;
    logic [22:0] y_before;
    lines_before = fine;
    y_before     = dut.y;
    count        = 0;
    while ((watch_y ? dut.y === y_before : fine === lines_before) && count < 20) begin
      @(posedge clk_ref);
      #0.5;
      count++;
    end
  endtask

  logic [25:0] acc_before;
  logic [25:0] acc_after;
  int          latency;
  int          integral_latency;
  int          gain_cycles;
  int          gain_set_cycles;
  int          gain_load_cycles;
  int          code;
  int          code_low;
  int          code_high;

  initial begin
    // RESET
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;

    // RESET VALUES
    expect_register(CTRL, 32'h0);
    expect_register(PRESET_COARSE, 32'd16);
    expect_register(PRESET_FINE, 32'h0020_0000);
    expect_register(KP, 32'd8561);
    expect_register(KI, 32'd66);
    expect_register(GAIN, 32'h1000);
    expect_register(TRIM, 32'd0);
    expect_register(STATUS, 32'h0);
    expect_register(FINE_NOW, 32'h0020_0000);
    expect_register(CODE_NOW, 32'h0000_1020);
    expect_register(KP_ACQ, 32'd22282);
    expect_register(KI_ACQ, 32'd400);
    expect_register(K_DESIGN, 32'd13107);
    expect_register(COUNT_LSB, 32'd2560);
    expect_register(BAND_LSB, 32'd32);
    expect_register(NORM_AMPLITUDE, 32'd4);
    expect_register(SEARCH_COUNT, 32'd0);
    if (coarse !== 5'd16 || fine !== 64'h0000_0000_FFFF_FFFF || p !== 5'd15 || s !== 3'd1 || trim !== 2'd0 ||
        bias_en !== 1'b0 || locked !== 1'b0 || cal_fail !== 1'b0 || dither !== 3'd0 || div_rst_n !== 1'b1)
      fail("outputs after reset");

    // WRITE AND READ BACK
    write_register(PRESET_COARSE, 32'hFFFF_FFE7);
    write_register(PRESET_FINE, 32'hFFFF_FFFF);
    write_register(KP, 32'hFFFF_1234);
    write_register(KI, 32'hABCD_5678);
    write_register(GAIN, 32'h1234_9ABC);
    write_register(TRIM, 32'hFFFF_FFFD);
    write_register(KP_ACQ, 32'hFFFF_2345);
    write_register(KI_ACQ, 32'hFFFF_3456);
    write_register(K_DESIGN, 32'hFFFF_4567);
    write_register(COUNT_LSB, 32'hFFFF_5678);
    write_register(BAND_LSB, 32'hFFFF_FFE5);
    write_register(NORM_AMPLITUDE, 32'hFFFF_FFFB);
    write_register(CTRL, 32'hFFFF_FFF8);
    expect_register(PRESET_COARSE, 32'h07);
    expect_register(PRESET_FINE, 32'h007F_FFFF);
    expect_register(KP, 32'h1234);
    expect_register(KI, 32'h5678);
    expect_register(GAIN, 32'h9ABC);
    expect_register(TRIM, 32'h1);
    expect_register(KP_ACQ, 32'h2345);
    expect_register(KI_ACQ, 32'h3456);
    expect_register(K_DESIGN, 32'h4567);
    expect_register(COUNT_LSB, 32'h5678);
    expect_register(BAND_LSB, 32'h25);
    expect_register(NORM_AMPLITUDE, 32'h3);
    expect_register(CTRL, 32'h18);
    if (coarse !== 5'd7 || trim !== 2'd1 || bias_en !== 1'b1) fail("outputs do not follow the registers");

    // A preset above 64 drives every line
    expect_register(FINE_NOW, 32'h0040_0000);
    expect_register(CODE_NOW, 32'h0000_0740);
    if (fine !== '1) fail("fine lines at the top preset");

    // READ-ONLY REGISTERS
    write_register(STATUS, 32'hFFFF_FFFF);
    write_register(FINE_NOW, 32'hFFFF_FFFF);
    write_register(CODE_NOW, 32'hFFFF_FFFF);
    write_register(SEARCH_COUNT, 32'hFFFF_FFFF);
    expect_register(STATUS, 32'h0);
    expect_register(FINE_NOW, 32'h0040_0000);
    expect_register(CODE_NOW, 32'h0000_0740);
    expect_register(SEARCH_COUNT, 32'h0);

    // UNMAPPED ADDRESSES
    for (int i = 0; i < 5; i++) begin
      logic [7:0] address;
      address = UNMAPPED[8 * i +: 8];
      apb(1'b0, address, 32'd0);
      if (read_error !== 1'b1) fail($sformatf("no pslverr on read of %h", address));
      if (read_data !== 32'd0) fail($sformatf("unmapped read of %h gives %h", address, read_data));
      apb(1'b1, address, 32'hFFFF_FFFF);
      if (read_error !== 1'b1) fail($sformatf("no pslverr on write to %h", address));
    end
    expect_register(CTRL, 32'h18);
    expect_register(PRESET_COARSE, 32'h07);
    expect_register(KP, 32'h1234);
    expect_register(TRIM, 32'h1);
    if (pslverr !== 1'b0) fail("pslverr outside a transfer");

    // PRESET CODES WITH THE LOOP HELD
    write_register(PRESET_FINE, 32'h002D_B333);  // 45.7
    write_register(PRESET_COARSE, 32'd21);
    repeat (2) @(negedge clk_ref);
    if (fine !== (64'd1 << 45) - 64'd1) fail("fine lines at preset 45.7");
    if (coarse !== 5'd21) fail("coarse at preset 21");
    expect_register(FINE_NOW, 32'h002D_B333);
    expect_register(CODE_NOW, 32'h0000_152D);

    // DIVIDER RATIO
    if (ratio_changes != 0) fail("p or s moved without a change of N");
    write_register(CTRL, 32'h4);
    repeat (2) @(negedge clk_ref);
    if (p !== 5'd16 || s !== 3'd0) fail($sformatf("N = 32 gives p %0d s %0d", p, s));
    write_register(CTRL, 32'h0);
    repeat (2) @(negedge clk_ref);
    if (p !== 5'd15 || s !== 3'd1) fail($sformatf("N = 31 gives p %0d s %0d", p, s));
    if (ratio_changes < 2) fail("p and s did not move");

    // START IN TRACK
    // G = 1.0, KP = 0.5, KI = 0.125, dither off, from 20.0 with the divider late.
    write_register(KP, 32'd32768);
    write_register(KI, 32'd8192);
    write_register(GAIN, 32'd4096);
    write_register(PRESET_FINE, 32'h0014_0000);
    repeat (8) @(negedge clk_ref);
    model_kp      = 32768;
    model_ki      = 8192;
    model_acc     = longint'(20) << FRAC;
    model_y       = longint'(20) << FRAC;
    model_residue = 0;
    model_code    = 20;
    apb(1'b1, CTRL, 32'h13);
    modelling = 1'b1;
    expect_register(STATUS, 32'h50);
    if (div_rst_n !== 1'b1) fail("divider held in reset in track");

    // Error sequence applied on falling edges, as the retimed TDC does.
    for (int n = 0; n < 200; n++) begin
      @(negedge clk_ref);
      #0.5;
      case ((n / 7) % 8)
        0: q = 17'h1FFFF;
        1: q = 17'h001FF;
        2: q = 17'h000FF;
        3: q = 17'h00FFF;
        4: q = 17'h00007;
        5: q = (n % 2) ? 17'h002FF : 17'h0017F;  // bubbles above and below the transition
        6: q = (n % 3) ? 17'h00000 : 17'h1FFFF;
        default: q = (n % 2) ? 17'h001FF : 17'h000FF;
      endcase
    end

    // FREQUENCY AID
    // End codes read +17 or -17 with the slip sign, or as they are without a
    // slip, and other codes as they are.
    for (int n = 0; n < 72; n++) begin
      @(negedge clk_ref);
      #0.5;
      force dut.aid = 1'b1;
      case ((n / 12) % 3)
        0: force dut.slip_sign = 2'b01;
        1: force dut.slip_sign = 2'b10;
        default: force dut.slip_sign = 2'b00;
      endcase
      case (n % 4)
        0: q = 17'h00000;
        1: q = 17'h1FFFF;
        2: q = 17'h003FF;
        default: q = 17'h0003F;
      endcase
    end
    @(negedge clk_ref);
    #0.5;
    release dut.aid;
    release dut.slip_sign;

    // TOP RAIL, CODE 64 AND RELEASE
    q = 17'h1FFFF;
    repeat (60) @(negedge clk_ref);
    expect_register(FINE_NOW, 32'h0040_0000);
    if (fine !== '1) fail("code 64 does not drive every line");
    q = 17'h00FFF;
    repeat (3) @(negedge clk_ref);
    q = 17'h00000;
    repeat (5) @(negedge clk_ref);
    modelling = 1'b0;

    // INTEGRAL LATENCY
    // KP = 0 and KI = 0.5 with the accumulator on its lower rail, so the
    // lines stay at 0 until the integral step of the first +17 reaches them.
    write_register(CTRL, 32'h10);
    write_register(KP, 32'd0);
    write_register(KI, 32'd32768);
    write_register(PRESET_FINE, 32'h0000_0000);
    q = 17'h00000;
    write_register(CTRL, 32'h13);
    repeat (12) @(negedge clk_ref);
    if (fine !== '0) fail("fine lines off the lower rail before the integral step");
    q = 17'h1FFFF;
    edges_until_change(1'b0, integral_latency);
    $display("integral_latency_cycles = %0d", integral_latency);
    if (integral_latency > 3) fail($sformatf("fine lines follow the integral step after %0d edges", integral_latency));

    // PROPORTIONAL LATENCY
    // KI = 0 and y = 32.5 + 0.5 e, an integer, so the lines only move with q.
    write_register(CTRL, 32'h10);
    write_register(KI, 32'd0);
    write_register(KP, 32'd32768);
    write_register(PRESET_FINE, 32'h0020_8000);
    q = 17'h000FF;
    write_register(CTRL, 32'h13);
    repeat (10) @(negedge clk_ref);
    q = 17'h1FFFF;
    edges_until_change(1'b0, latency);
    $display("proportional_latency_cycles = %0d", latency);
    if (latency != 2) fail($sformatf("fine lines follow q after %0d edges", latency));

    // GAIN WRITE
    // With a constant error the lines follow G KP e, so y moves once the new gain acts.
    repeat (5) @(negedge clk_ref);
    fork
      write_register(KP, 32'd16384);
      begin
        wait (psel && penable);
        @(posedge clk_ref);
        #0.5;
        edges_until_change(1'b1, gain_cycles);
      end
    join
    $display("gain_write_cycles = %0d", gain_cycles);
    if (gain_cycles > 8) fail($sformatf("a KP write acts after %0d edges", gain_cycles));

    // GAIN SET CHANGE
    // The sequencer's acquire select, forced here just after an edge as its state register would move it.
    write_register(KP_ACQ, 32'd24576);
    repeat (10) @(negedge clk_ref);
    @(posedge clk_ref);
    #0.5;
    force dut.acquire = 1'b1;
    edges_until_change(1'b1, gain_set_cycles);
    $display("gain_set_cycles = %0d", gain_set_cycles);
    if (gain_set_cycles > 8) fail($sformatf("a change of gain set acts after %0d edges", gain_set_cycles));
    release dut.acquire;
    repeat (10) @(negedge clk_ref);

    // NORMALISATION LOAD
    // The sequencer's gain load with the normaliser's G, held for one edge.
    @(posedge clk_ref);
    #0.5;
    force dut.norm_gain = 16'd6144;
    force dut.gain_load = 1'b1;
    @(posedge clk_ref);
    #0.5;
    release dut.norm_gain;
    release dut.gain_load;
    if (dut.gain !== 16'd6144) fail("G not loaded from normalisation");
    edges_until_change(1'b1, gain_load_cycles);
    $display("gain_load_cycles = %0d", gain_load_cycles);
    if (gain_load_cycles > 8) fail($sformatf("a loaded G acts after %0d edges", gain_load_cycles));
    write_register(GAIN, 32'd4096);

    // LOADING G MOVES NO CODE
    // Dither across the middle threshold, then double G.
    write_register(CTRL, 32'h10);
    write_register(KP, 32'd11141);
    write_register(KI, 32'd131);
    write_register(GAIN, 32'd4096);
    write_register(PRESET_FINE, 32'h0020_0000);
    write_register(CTRL, 32'h13);
    code_low  = 64;
    code_high = 0;
    for (int n = 0; n < 40; n++) begin
      @(negedge clk_ref);
      q = (n % 2) ? 17'h001FF : 17'h000FF;
      fine_copy = fine;
      code = $countones(fine_copy);
      if (code < code_low) code_low = code;
      if (code > code_high) code_high = code;
    end
    acc_before = dut.filter.acc;
    write_register(GAIN, 32'd8192);
    acc_after = dut.filter.acc;
    if (acc_after > acc_before + 26'd3750 || acc_before > acc_after + 26'd3750)
      fail($sformatf("accumulator moved from %h to %h on loading G", acc_before, acc_after));
    for (int n = 0; n < 40; n++) begin
      @(negedge clk_ref);
      q = (n % 2) ? 17'h001FF : 17'h000FF;
      fine_copy = fine;
      code = $countones(fine_copy);
      if (code + 1 < code_low || code > code_high + 1)
        fail($sformatf("code %0d after loading G, %0d to %0d before", code, code_low, code_high));
    end

    // DIVIDER EDGE COUNT
    write_register(CTRL, 32'h0);
    divider_burst(9.9731, 300);
    divider_burst(2.513, 700);
    repeat (4) @(negedge clk_ref);
    expect_register(STATUS, {16'(div_edges), 16'h0});

    // HELD AGAIN
    expect_register(FINE_NOW, 32'h0020_0000);
    if (fine !== 64'h0000_0000_FFFF_FFFF) fail("fine lines after the loop is held");

    if (errors == 0) $display("PASS tb_pll_ctrl");
    else $fatal(1, "FAIL tb_pll_ctrl: %0d errors", errors);
    $finish;
  end

  // WATCHDOG
  initial begin
    #200us;
    $fatal(1, "FAIL tb_pll_ctrl: watchdog");
  end

endmodule
