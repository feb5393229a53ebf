// Fine code 0 to 64 to 64 thermometer lines.
`timescale 1ns / 1ps

module pll_thermometer (
    input  logic [6:0]  code,
    output logic [63:0] lines
);

  always_comb
    for (int k = 0; k < 64; k++) lines[k] = (k < code);

endmodule
