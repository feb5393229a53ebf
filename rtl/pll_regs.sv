// APB3 register block of the loop controller.
`timescale 1ns / 1ps

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CONTROL
    output logic        enable,
    output logic        track,
    output logic        n_sel,
    output logic        bias_en,
    output logic        dither_off,
    output logic [4:0]  preset_coarse,
    output logic [22:0] preset_fine,   // 7.16
    output logic [15:0] kp,            // 0.16
    output logic [15:0] ki,            // 0.16
    output logic [15:0] gain,          // 4.12
    output logic [1:0]  trim,
    output logic [15:0] kp_acq,        // 0.16
    output logic [15:0] ki_acq,        // 0.16
    output logic [15:0] k_design,      // 0.16
    output logic [15:0] count_lsb,     // 8.8
    output logic [5:0]  band_lsb,
    output logic [2:0]  amplitude,

    // CALIBRATED GAIN
    input  logic        gain_load,
    input  logic [15:0] gain_value,

    // STATUS
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [2:0]  cause,
    input  logic [1:0]  band_steps,
    input  logic [15:0] edge_count,
    input  logic [22:0] fine_now,      // 7.16
    input  logic [6:0]  fine_code,
    input  logic [4:0]  coarse,
    input  logic [15:0] search_count
);

  // ADDRESS MAP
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

  // RESET VALUES
  localparam logic [4:0]  COARSE_RESET    = 5'd16;
  localparam logic [22:0] FINE_RESET      = 23'd32 << 16;  // 32.0
  localparam logic [15:0] KP_RESET        = 16'd8561;      // 0.131
  localparam logic [15:0] KI_RESET        = 16'd66;        // 0.00101
  localparam logic [15:0] GAIN_RESET      = 16'd4096;      // 1.0
  localparam logic [1:0]  TRIM_RESET      = 2'd0;
  localparam logic [15:0] KP_ACQ_RESET    = 16'd22282;     // 0.34, at 0.25 the logic bench read G K 10.5% off near a rail
  localparam logic [15:0] KI_ACQ_RESET    = 16'd400;       // 0.0061, at 0.008 the sequencer testbench's K 0.6 start normalised G 14% high
  localparam logic [15:0] K_DESIGN_RESET  = 16'd13107;     // 0.2
  localparam logic [15:0] COUNT_LSB_RESET = 16'd2560;      // 10.0
  localparam logic [5:0]  BAND_LSB_RESET  = 6'd32;
  localparam logic [2:0]  AMPLITUDE_RESET = 3'd4;

  logic access;
  logic write;
  logic mapped;

  assign pready = 1'b1;
  assign access = psel && penable;
  assign write  = access && pwrite;

  // DECODE
  always_comb
    case (paddr)
      CTRL, PRESET_COARSE, PRESET_FINE, KP, KI, GAIN, TRIM, STATUS, FINE_NOW, CODE_NOW,
      KP_ACQ, KI_ACQ, K_DESIGN, COUNT_LSB, BAND_LSB, NORM_AMPLITUDE, SEARCH_COUNT: mapped = 1'b1;
      default:                                                                 mapped = 1'b0;
    endcase

  assign pslverr = access && !mapped;

  // WRITE
  // Writes to the read-only registers are ignored without an error. The
  // calibrated gain takes GAIN on the edge that normalisation ends.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      track         <= 1'b0;
      n_sel         <= 1'b0;
      bias_en       <= 1'b0;
      dither_off    <= 1'b0;
      preset_coarse <= COARSE_RESET;
      preset_fine   <= FINE_RESET;
      kp            <= KP_RESET;
      ki            <= KI_RESET;
      gain          <= GAIN_RESET;
      trim          <= TRIM_RESET;
      kp_acq        <= KP_ACQ_RESET;
      ki_acq        <= KI_ACQ_RESET;
      k_design      <= K_DESIGN_RESET;
      count_lsb     <= COUNT_LSB_RESET;
      band_lsb      <= BAND_LSB_RESET;
      amplitude     <= AMPLITUDE_RESET;
    end else begin
      if (write)
        case (paddr)
          CTRL:           {dither_off, bias_en, n_sel, track, enable} <= pwdata[4:0];
          PRESET_COARSE:  preset_coarse <= pwdata[4:0];
          PRESET_FINE:    preset_fine   <= pwdata[22:0];
          KP:             kp            <= pwdata[15:0];
          KI:             ki            <= pwdata[15:0];
          GAIN:           gain          <= pwdata[15:0];
          TRIM:           trim          <= pwdata[1:0];
          KP_ACQ:         kp_acq        <= pwdata[15:0];
          KI_ACQ:         ki_acq        <= pwdata[15:0];
          K_DESIGN:       k_design      <= pwdata[15:0];
          COUNT_LSB:      count_lsb     <= pwdata[15:0];
          BAND_LSB:       band_lsb      <= pwdata[5:0];
          NORM_AMPLITUDE: amplitude     <= pwdata[2:0];
          default:        ;
        endcase
      if (gain_load) gain <= gain_value;
    end

  // READ
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CTRL:           prdata[4:0]  = {dither_off, bias_en, n_sel, track, enable};
        PRESET_COARSE:  prdata[4:0]  = preset_coarse;
        PRESET_FINE:    prdata[22:0] = preset_fine;
        KP:             prdata[15:0] = kp;
        KI:             prdata[15:0] = ki;
        GAIN:           prdata[15:0] = gain;
        TRIM:           prdata[1:0]  = trim;
        STATUS:         prdata       = {edge_count, 3'd0, band_steps, cause, state, 2'd0, cal_fail, locked};
        FINE_NOW:       prdata[22:0] = fine_now;
        CODE_NOW:       prdata[12:0] = {coarse, 1'b0, fine_code};
        KP_ACQ:         prdata[15:0] = kp_acq;
        KI_ACQ:         prdata[15:0] = ki_acq;
        K_DESIGN:       prdata[15:0] = k_design;
        COUNT_LSB:      prdata[15:0] = count_lsb;
        BAND_LSB:       prdata[5:0]  = band_lsb;
        NORM_AMPLITUDE: prdata[2:0]  = amplitude;
        SEARCH_COUNT:   prdata[15:0] = search_count;
        default:        ;
      endcase
  end

endmodule
