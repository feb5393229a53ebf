# Divider reset release

rst_n comes from the reference domain and is asynchronous to pclk. In the first version it entered the ld and ldb flops through different gates (ldb through one more inverter). When rst_n rose close to a pclk edge, ld took the new value and ldb the old one, so for one cycle both were low. The load muxes then selected nothing, every count flop read zero, and the first period after reset was wrong.

rst_n now passes through one synchronizing flop on pclk (rsync) before it reaches the load logic. ld and ldb see a change one pclk cycle after that flop switches, so they always agree.
