// Mid-riser phase error from the TDC thermometer.
`timescale 1ns / 1ps

module pll_tdc_error (
    input  logic        [16:0] q,
    output logic signed [5:0]  e    // 2 * ones - 17, odd, never zero
);

  logic [4:0] ones;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 17; k++) ones = ones + 5'(q[k]);
    e = $signed({1'b0, ones}) * 6'sd2 - 6'sd17;
  end

endmodule
