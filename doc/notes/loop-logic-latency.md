# Logic latency and gain products seen by the loop bench

The loop bench runs `rtl/pll_ctrl.sv` as it stands, and two of its timing properties changed the bench.

- Latency. With q steady and then stepped after a falling edge, the fine code moved on the fourth rising edge after the compare (an Icarus testbench of the wrapper with a step on q): q is retimed by the TDC, registered by the logic, and then passes three edges in the filter. The architecture designs the loop with one cycle. The bench now designs KP and KI for four, which keeps 1.1 MHz and gives 1.25 dB of peaking in the model instead of 1.13 dB.
- Gain products. G KP and G KI are formed serially and follow a register write after 18 edges. With the registers written in a few bus cycles, the filter ran with the reset gains for its first 18 reference cycles, and in the first settling runs the code moved 3.5 LSB against the error logged on the same edge. The wrapper now gives 20 more bus cycles before it hands the clock to the reference.
