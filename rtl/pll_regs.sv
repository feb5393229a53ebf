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
    output logic [4:0]  preset_coarse,
    output logic [21:0] preset_fine,   // 6.16
    output logic [15:0] kp,            // 0.16
    output logic [15:0] ki,            // 0.16
    output logic [15:0] gain,          // 4.12
    output logic [1:0]  trim,

    // STATUS
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [15:0] edge_count,
    input  logic [21:0] fine_now,      // 6.16
    input  logic [5:0]  fine_code,
    input  logic [4:0]  coarse
);

  // ADDRESS MAP
  localparam logic [7:0] CTRL          = 8'h00;
  localparam logic [7:0] PRESET_COARSE = 8'h04;
  localparam logic [7:0] PRESET_FINE   = 8'h08;
  localparam logic [7:0] KP            = 8'h0C;
  localparam logic [7:0] KI            = 8'h10;
  localparam logic [7:0] GAIN          = 8'h14;
  localparam logic [7:0] TRIM          = 8'h18;
  localparam logic [7:0] STATUS        = 8'h1C;
  localparam logic [7:0] FINE_NOW      = 8'h20;
  localparam logic [7:0] CODE_NOW      = 8'h24;

  // RESET VALUES
  localparam logic [4:0]  COARSE_RESET = 5'd16;
  localparam logic [21:0] FINE_RESET   = 22'd32 << 16;  // 32.0
  localparam logic [15:0] KP_RESET     = 16'd11141;     // 0.17
  localparam logic [15:0] KI_RESET     = 16'd131;       // 0.002
  localparam logic [15:0] GAIN_RESET   = 16'd4096;      // 1.0
  localparam logic [1:0]  TRIM_RESET   = 2'd2;

  logic access;
  logic write;
  logic mapped;

  assign pready = 1'b1;
  assign access = psel && penable;
  assign write  = access && pwrite;

  // DECODE
  always_comb
    case (paddr)
      CTRL, PRESET_COARSE, PRESET_FINE, KP, KI, GAIN, TRIM,
      STATUS, FINE_NOW, CODE_NOW: mapped = 1'b1;
      default:                    mapped = 1'b0;
    endcase

  assign pslverr = access && !mapped;

  // WRITE
  // Writes to the read-only registers are ignored without an error.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      track         <= 1'b0;
      n_sel         <= 1'b0;
      bias_en       <= 1'b0;
      preset_coarse <= COARSE_RESET;
      preset_fine   <= FINE_RESET;
      kp            <= KP_RESET;
      ki            <= KI_RESET;
      gain          <= GAIN_RESET;
      trim          <= TRIM_RESET;
    end else if (write) begin
      case (paddr)
        CTRL:          {bias_en, n_sel, track, enable} <= pwdata[3:0];
        PRESET_COARSE: preset_coarse <= pwdata[4:0];
        PRESET_FINE:   preset_fine   <= pwdata[21:0];
        KP:            kp            <= pwdata[15:0];
        KI:            ki            <= pwdata[15:0];
        GAIN:          gain          <= pwdata[15:0];
        TRIM:          trim          <= pwdata[1:0];
        default:       ;
      endcase
    end

  // READ
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CTRL:          prdata[3:0]   = {bias_en, n_sel, track, enable};
        PRESET_COARSE: prdata[4:0]   = preset_coarse;
        PRESET_FINE:   prdata[21:0]  = preset_fine;
        KP:            prdata[15:0]  = kp;
        KI:            prdata[15:0]  = ki;
        GAIN:          prdata[15:0]  = gain;
        TRIM:          prdata[1:0]   = trim;
        STATUS:        prdata        = {edge_count, 8'd0, state, 2'd0, cal_fail, locked};
        FINE_NOW:      prdata[21:0]  = fine_now;
        CODE_NOW:      prdata[12:0]  = {coarse, 2'd0, fine_code};
        default:       ;
      endcase
  end

endmodule
