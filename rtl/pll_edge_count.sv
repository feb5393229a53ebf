// Divider edge count from the sampled Gray counter.
`timescale 1ns / 1ps

module pll_edge_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  gray,
    output logic [15:0] count
);

  logic [3:0] sample;
  logic [3:0] sample_sync;
  logic [3:0] binary;
  logic [3:0] binary_now;
  logic [3:0] binary_last;
  logic [3:0] delta;

  // SYNCHRONIZER
  // Sampled on the falling edge, which sits half a period from the divider edge in lock.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sample      <= '0;
      sample_sync <= '0;
    end else begin
      sample      <= gray;
      sample_sync <= sample;
    end

  // GRAY TO BINARY
  assign binary[3] = sample_sync[3];
  assign binary[2] = ^sample_sync[3:2];
  assign binary[1] = ^sample_sync[3:1];
  assign binary[0] = ^sample_sync[3:0];
  assign delta     = binary_now - binary_last;

  // ACCUMULATE
  // The decoded sample is registered on the rising edge first, so that the
  // adder gets a whole period rather than the half after the synchronizer.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      binary_now  <= '0;
      binary_last <= '0;
      count       <= '0;
    end else begin
      binary_now  <= binary;
      binary_last <= binary_now;
      count       <= count + 16'(delta);
    end

endmodule
