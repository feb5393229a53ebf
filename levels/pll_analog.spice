.subckt pll_analog ref_in div_rst_n en trim0 trim1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34
+ f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58
+ f59 f60 f61 f62 f63 p0 p1 p2 p3 p4 s0 s1 s2 d0 d1 d2 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 clk_out vdda vddd vss

* REFERENCE
xrefbuf ref_in vss vss vddd vddd ref sky130_fd_sc_hd__clkbuf_4
cw_ref ref vss 20f $ 100 um of metal 2 from the reference buffer to the TDC

* OSCILLATOR
xbias vdda vss en trim0 trim1 vbias ib_buf bias
xdco outp outn vbias c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41
+ f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 vdda vss
+ dco
* The tank wires are those of the dco bench's fixture, so the loop runs at the fitted frequencies
cw_tank_p outp vss 6f $ 60 um of metal 5 from the core to the coil
cw_tank_n outn vss 6.6f $ 66 um of metal 5 from the core to the coil
xclkbuf outp outn ib_buf clk_out clk_div vdda vddd vss clkbuf
cw_clk_div clk_div vss 10f $ 50 um of metal 2 from the clock buffer to the divider

* DIVIDER AND TDC
xdivider clk_div p0 p1 p2 p3 p4 s0 s1 s2 div_rst_n div vddd vss divider
cw_div div vss 20f $ 100 um of metal 2 from the divider to the TDC and the logic
xtdc ref div d0 d1 d2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vddd vss tdc

* DECOUPLING
* 100 pF and 50 pF of MIM at 2 fF/um2
xdecap_vdda vdda vss sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xdecap_vddd vddd vss sky130_fd_pr__cap_mim_m3_1 w=158.0 l=158.0
.ends pll_analog
