.subckt divider_model phase div vddd vss params: n=32 fref=100e6 delay=150p vdd=1.8

* EDGE
* A rising edge each time the DCO phase passes a multiple of n, delay after it.
* tanh of 120 gives a 10 to 90% edge of about 30 ps into the output buffer.
braw raw vss v = {vdd} * (0.5 + 0.5 * tanh(120 * sin(2 * pi * ({fref} * (time - {delay}) + v(phase) / {n}))))

* OUTPUT STAGE
xout raw vss vss vddd vddd div sky130_fd_sc_hd__buf_2
.ends divider_model
