// Serial shift-and-add products of the loop gain with KP and KI.
`timescale 1ns / 1ps

module pll_gain_products (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] gain,   // 4.12
    input  logic [15:0] kp,     // 0.16
    input  logic [15:0] ki,     // 0.16
    output logic [23:0] gki,    // G KI, 4.20
    output logic [24:0] gsum    // G (KP + KI), 5.20
);

  // RESET VALUES
  // Products of the register reset values (G 1.0, KP 0.17, KI 0.002), so the
  // loop has its default gains from the first edge.
  localparam logic [31:0] PRODUCT_P_RESET = 32'd45633536;
  localparam logic [31:0] PRODUCT_I_RESET = 32'd536576;

  logic [15:0] gain_held;
  logic [15:0] kp_held;
  logic [15:0] ki_held;
  logic [31:0] product_p;      // upper half accumulates, whole word shifts right
  logic [31:0] product_i;
  logic [16:0] upper_p;
  logic [16:0] upper_i;
  logic [4:0]  bit_count;
  logic        changed;

  assign changed = (gain != gain_held) || (kp != kp_held) || (ki != ki_held);
  assign upper_p = {1'b0, product_p[31:16]} + (product_p[0] ? {1'b0, gain_held} : 17'd0);
  assign upper_i = {1'b0, product_i[31:16]} + (product_i[0] ? {1'b0, gain_held} : 17'd0);

  // One bit of KP and KI a cycle, taken from the low end of the product word as
  // it shifts out, so the adder is only 17 bits wide. A new register value
  // restarts the round at once, and the products follow a write after 18 edges.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_held <= 16'd4096;
      kp_held   <= 16'd11141;
      ki_held   <= 16'd131;
      product_p <= PRODUCT_P_RESET;
      product_i <= PRODUCT_I_RESET;
      bit_count <= 5'd16;
    end else if (changed || bit_count == 5'd16) begin
      gain_held <= gain;
      kp_held   <= kp;
      ki_held   <= ki;
      product_p <= {16'd0, kp};
      product_i <= {16'd0, ki};
      bit_count <= '0;
    end else begin
      product_p <= {upper_p, product_p[15:1]};
      product_i <= {upper_i, product_i[15:1]};
      bit_count <= bit_count + 5'd1;
    end

  // RESULTS
  // Loaded together when a round completes without a change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gki  <= PRODUCT_I_RESET[31:8];
      gsum <= {1'b0, PRODUCT_P_RESET[31:8]} + {1'b0, PRODUCT_I_RESET[31:8]};
    end else if (bit_count == 5'd16 && !changed) begin
      gki  <= product_i[31:8];
      gsum <= {1'b0, product_p[31:8]} + {1'b0, product_i[31:8]};
    end

endmodule
