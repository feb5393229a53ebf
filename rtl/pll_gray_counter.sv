// Four-bit Gray counter on the divider output.
`timescale 1ns / 1ps

module pll_gray_counter (
    input  logic       div,
    input  logic       rst_n,
    output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // rst_n is released without a synchronizer in this domain. A late release on
  // some flops only delays the first count, because one bit changes an edge.
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
