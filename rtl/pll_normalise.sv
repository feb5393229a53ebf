// Gain normalisation: a square wave on the fine code and a regression of the TDC slope on it.
`timescale 1ns / 1ps

module pll_normalise (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic signed [9:0]  e,           // half steps, 3 fractional bits
    input  logic        [6:0]  code,        // code on the fine lines
    input  logic        [6:0]  base,        // integer part of the frozen accumulator
    input  logic        [15:0] k_design,    // TDC steps a cycle per fine LSB, 0.16
    input  logic        [2:0]  amplitude,   // fine LSB
    input  logic               random_bit,
    output logic signed [3:0]  offset,      // square wave, to the filter output
    output logic               done,
    output logic        [15:0] gain,        // G, 4.12
    output logic               k_low,       // K below 0.4 of design, or not positive
    output logic               k_high       // K above 2.5 of design
);

  localparam int          SAMPLES   = 128;
  localparam logic [15:0] GAIN_LEAST = 16'd1639;    // 0.4
  localparam logic [15:0] GAIN_MOST  = 16'd10240;   // 2.5

  typedef enum logic [2:0] {IDLE, MEASURE, PRODUCTS, NUMERATOR, DIVIDE, FINISH} phase_t;

  phase_t             phase;
  logic        [7:0]  count;
  logic               polarity;
  logic        [6:0]  code_last;
  logic        [6:0]  code_before;
  logic        [6:0]  code_applied;   // code on the lines during the cycle that e_last to e_now spans
  logic signed [9:0]  e_now;
  logic signed [9:0]  e_last;
  logic signed [7:0]  u;
  logic signed [10:0] slope;
  logic signed [15:0] sum_u;
  logic        [23:0] sum_uu;
  logic signed [17:0] sum_d;
  logic signed [25:0] sum_ud;
  logic signed [35:0] variance;       // 128 times the variance of u
  logic signed [35:0] covariance;     // 128 times the covariance of u and the slope
  logic        [51:0] remainder;
  logic        [51:0] divisor;
  logic        [51:0] denominator;
  logic        [15:0] quotient;
  logic        [4:0]  bit_count;
  logic               invalid;
  logic        [52:0] trial;
  logic        [27:0] variance_magnitude;

  // SQUARE WAVE
  // Half period 4 cycles, with the sign of each period drawn from the LFSR.
  assign offset = (phase != MEASURE) ? 4'sd0 :
                  (count[2] ^ polarity) ? -$signed({1'b0, amplitude}) : $signed({1'b0, amplitude});

  // SAMPLES
  // The code set on edge m is on the lines while the compare of edge m + 1
  // forms, its slope reaches e two edges later and e_now one edge after that,
  // so u is the code three edges back.
  assign u     = $signed({1'b0, code_applied}) - $signed({1'b0, base});
  assign slope = 11'(e_now) - 11'(e_last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_last    <= '0;
      code_before  <= '0;
      code_applied <= '0;
      e_now        <= '0;
      e_last       <= '0;
    end else begin
      code_last    <= code;
      code_before  <= code_last;
      code_applied <= code_before;
      e_now        <= e;
      e_last       <= e_now;
    end

  assign trial = {1'b0, remainder} - {1'b0, divisor};

  assign variance_magnitude = (variance < 0 || variance >= 36'sd268435456) ? 28'd0 : 28'(variance);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      count      <= '0;
      polarity   <= 1'b0;
      sum_u      <= '0;
      sum_uu     <= '0;
      sum_d      <= '0;
      sum_ud     <= '0;
      variance   <= '0;
      covariance <= '0;
      remainder  <= '0;
      divisor    <= '0;
      denominator <= '0;
      done       <= 1'b0;
      quotient   <= '0;
      bit_count  <= '0;
      invalid    <= 1'b0;
      gain       <= 16'd4096;
      k_low      <= 1'b0;
      k_high     <= 1'b0;
    end else if (abort) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      done <= (phase == FINISH);
      case (phase)
        IDLE:
          if (start) begin
            phase    <= MEASURE;
            count    <= '0;
            polarity <= random_bit;
            sum_u    <= '0;
            sum_uu   <= '0;
            sum_d    <= '0;
            sum_ud   <= '0;
          end

        MEASURE: begin
          count <= count + 8'd1;
          if (count[2:0] == 3'd7) polarity <= random_bit;
          if (count >= 8'd3) begin
            sum_u  <= sum_u + 16'(u);
            sum_uu <= sum_uu + 24'(u * u);
            sum_d  <= sum_d + 18'(slope);
            sum_ud <= sum_ud + 26'(u * slope);
          end
          if (count == 8'(SAMPLES + 2)) phase <= PRODUCTS;
        end

        PRODUCTS: begin
          variance   <= $signed({12'd0, sum_uu} <<< 7) - 36'(sum_u * sum_u);
          covariance <= (36'(sum_ud) <<< 7) - 36'(sum_u * sum_d);
          phase      <= NUMERATOR;
        end

        // G K = K_DESIGN gives G = K_DESIGN var / (-cov) in 4.12, because the
        // slope is in sixteenths of a step and K_DESIGN in 0.16.
        NUMERATOR: begin
          invalid   <= (variance <= 0) || (covariance >= 0);
          remainder <= 52'(k_design * variance_magnitude);
          divisor     <= 52'(-covariance) << 15;
          denominator <= 52'(-covariance);
          quotient  <= '0;
          bit_count <= '0;
          phase     <= DIVIDE;
        end

        // Restoring division, one quotient bit a cycle. A remainder of a whole
        // denominator after the last bit means G is 16 or more.
        DIVIDE: begin
          if (!trial[52]) begin
            remainder <= trial[51:0];
            quotient  <= {quotient[14:0], 1'b1};
          end else begin
            quotient  <= {quotient[14:0], 1'b0};
          end
          divisor   <= divisor >> 1;
          bit_count <= bit_count + 5'd1;
          if (bit_count == 5'd15) phase <= FINISH;
        end

        FINISH: begin
          gain   <= quotient;
          k_low  <= invalid || (remainder >= denominator) || (quotient > GAIN_MOST);
          k_high <= !invalid && (quotient < GAIN_LEAST);
          phase  <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
