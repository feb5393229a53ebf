.subckt pll_top ref_in lc0 lc1 lc2 lc3 lc4 lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 lf12
+ lf13 lf14 lf15 lf16 lf17 lf18 lf19 lf20 lf21 lf22 lf23 lf24 lf25 lf26 lf27 lf28 lf29 lf30 lf31
+ lf32 lf33 lf34 lf35 lf36 lf37 lf38 lf39 lf40 lf41 lf42 lf43 lf44 lf45 lf46 lf47 lf48 lf49 lf50
+ lf51 lf52 lf53 lf54 lf55 lf56 lf57 lf58 lf59 lf60 lf61 lf62 lf63 lp0 lp1 lp2 lp3 lp4 ls0 ls1 ls2
+ ltrim0 ltrim1 len ld0 ld1 ld2 ldiv_rst_n ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 clk_out vdda vddd vss

* CODE DRIVERS
xbuf_c0 lc0 vss vss vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuf_c1 lc1 vss vss vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuf_c2 lc2 vss vss vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuf_c3 lc3 vss vss vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuf_c4 lc4 vss vss vddd vddd c4 sky130_fd_sc_hd__buf_1
xbuf_f0 lf0 vss vss vddd vddd f0 sky130_fd_sc_hd__buf_1
xbuf_f1 lf1 vss vss vddd vddd f1 sky130_fd_sc_hd__buf_1
xbuf_f2 lf2 vss vss vddd vddd f2 sky130_fd_sc_hd__buf_1
xbuf_f3 lf3 vss vss vddd vddd f3 sky130_fd_sc_hd__buf_1
xbuf_f4 lf4 vss vss vddd vddd f4 sky130_fd_sc_hd__buf_1
xbuf_f5 lf5 vss vss vddd vddd f5 sky130_fd_sc_hd__buf_1
xbuf_f6 lf6 vss vss vddd vddd f6 sky130_fd_sc_hd__buf_1
xbuf_f7 lf7 vss vss vddd vddd f7 sky130_fd_sc_hd__buf_1
xbuf_f8 lf8 vss vss vddd vddd f8 sky130_fd_sc_hd__buf_1
xbuf_f9 lf9 vss vss vddd vddd f9 sky130_fd_sc_hd__buf_1
xbuf_f10 lf10 vss vss vddd vddd f10 sky130_fd_sc_hd__buf_1
xbuf_f11 lf11 vss vss vddd vddd f11 sky130_fd_sc_hd__buf_1
xbuf_f12 lf12 vss vss vddd vddd f12 sky130_fd_sc_hd__buf_1
xbuf_f13 lf13 vss vss vddd vddd f13 sky130_fd_sc_hd__buf_1
xbuf_f14 lf14 vss vss vddd vddd f14 sky130_fd_sc_hd__buf_1
xbuf_f15 lf15 vss vss vddd vddd f15 sky130_fd_sc_hd__buf_1
xbuf_f16 lf16 vss vss vddd vddd f16 sky130_fd_sc_hd__buf_1
xbuf_f17 lf17 vss vss vddd vddd f17 sky130_fd_sc_hd__buf_1
xbuf_f18 lf18 vss vss vddd vddd f18 sky130_fd_sc_hd__buf_1
xbuf_f19 lf19 vss vss vddd vddd f19 sky130_fd_sc_hd__buf_1
xbuf_f20 lf20 vss vss vddd vddd f20 sky130_fd_sc_hd__buf_1
xbuf_f21 lf21 vss vss vddd vddd f21 sky130_fd_sc_hd__buf_1
xbuf_f22 lf22 vss vss vddd vddd f22 sky130_fd_sc_hd__buf_1
xbuf_f23 lf23 vss vss vddd vddd f23 sky130_fd_sc_hd__buf_1
xbuf_f24 lf24 vss vss vddd vddd f24 sky130_fd_sc_hd__buf_1
xbuf_f25 lf25 vss vss vddd vddd f25 sky130_fd_sc_hd__buf_1
xbuf_f26 lf26 vss vss vddd vddd f26 sky130_fd_sc_hd__buf_1
xbuf_f27 lf27 vss vss vddd vddd f27 sky130_fd_sc_hd__buf_1
xbuf_f28 lf28 vss vss vddd vddd f28 sky130_fd_sc_hd__buf_1
xbuf_f29 lf29 vss vss vddd vddd f29 sky130_fd_sc_hd__buf_1
xbuf_f30 lf30 vss vss vddd vddd f30 sky130_fd_sc_hd__buf_1
xbuf_f31 lf31 vss vss vddd vddd f31 sky130_fd_sc_hd__buf_1
xbuf_f32 lf32 vss vss vddd vddd f32 sky130_fd_sc_hd__buf_1
xbuf_f33 lf33 vss vss vddd vddd f33 sky130_fd_sc_hd__buf_1
xbuf_f34 lf34 vss vss vddd vddd f34 sky130_fd_sc_hd__buf_1
xbuf_f35 lf35 vss vss vddd vddd f35 sky130_fd_sc_hd__buf_1
xbuf_f36 lf36 vss vss vddd vddd f36 sky130_fd_sc_hd__buf_1
xbuf_f37 lf37 vss vss vddd vddd f37 sky130_fd_sc_hd__buf_1
xbuf_f38 lf38 vss vss vddd vddd f38 sky130_fd_sc_hd__buf_1
xbuf_f39 lf39 vss vss vddd vddd f39 sky130_fd_sc_hd__buf_1
xbuf_f40 lf40 vss vss vddd vddd f40 sky130_fd_sc_hd__buf_1
xbuf_f41 lf41 vss vss vddd vddd f41 sky130_fd_sc_hd__buf_1
xbuf_f42 lf42 vss vss vddd vddd f42 sky130_fd_sc_hd__buf_1
xbuf_f43 lf43 vss vss vddd vddd f43 sky130_fd_sc_hd__buf_1
xbuf_f44 lf44 vss vss vddd vddd f44 sky130_fd_sc_hd__buf_1
xbuf_f45 lf45 vss vss vddd vddd f45 sky130_fd_sc_hd__buf_1
xbuf_f46 lf46 vss vss vddd vddd f46 sky130_fd_sc_hd__buf_1
xbuf_f47 lf47 vss vss vddd vddd f47 sky130_fd_sc_hd__buf_1
xbuf_f48 lf48 vss vss vddd vddd f48 sky130_fd_sc_hd__buf_1
xbuf_f49 lf49 vss vss vddd vddd f49 sky130_fd_sc_hd__buf_1
xbuf_f50 lf50 vss vss vddd vddd f50 sky130_fd_sc_hd__buf_1
xbuf_f51 lf51 vss vss vddd vddd f51 sky130_fd_sc_hd__buf_1
xbuf_f52 lf52 vss vss vddd vddd f52 sky130_fd_sc_hd__buf_1
xbuf_f53 lf53 vss vss vddd vddd f53 sky130_fd_sc_hd__buf_1
xbuf_f54 lf54 vss vss vddd vddd f54 sky130_fd_sc_hd__buf_1
xbuf_f55 lf55 vss vss vddd vddd f55 sky130_fd_sc_hd__buf_1
xbuf_f56 lf56 vss vss vddd vddd f56 sky130_fd_sc_hd__buf_1
xbuf_f57 lf57 vss vss vddd vddd f57 sky130_fd_sc_hd__buf_1
xbuf_f58 lf58 vss vss vddd vddd f58 sky130_fd_sc_hd__buf_1
xbuf_f59 lf59 vss vss vddd vddd f59 sky130_fd_sc_hd__buf_1
xbuf_f60 lf60 vss vss vddd vddd f60 sky130_fd_sc_hd__buf_1
xbuf_f61 lf61 vss vss vddd vddd f61 sky130_fd_sc_hd__buf_1
xbuf_f62 lf62 vss vss vddd vddd f62 sky130_fd_sc_hd__buf_1
xbuf_f63 lf63 vss vss vddd vddd f63 sky130_fd_sc_hd__buf_1
xbuf_p0 lp0 vss vss vddd vddd p0 sky130_fd_sc_hd__buf_1
xbuf_p1 lp1 vss vss vddd vddd p1 sky130_fd_sc_hd__buf_1
xbuf_p2 lp2 vss vss vddd vddd p2 sky130_fd_sc_hd__buf_1
xbuf_p3 lp3 vss vss vddd vddd p3 sky130_fd_sc_hd__buf_1
xbuf_p4 lp4 vss vss vddd vddd p4 sky130_fd_sc_hd__buf_1
xbuf_s0 ls0 vss vss vddd vddd s0 sky130_fd_sc_hd__buf_1
xbuf_s1 ls1 vss vss vddd vddd s1 sky130_fd_sc_hd__buf_1
xbuf_s2 ls2 vss vss vddd vddd s2 sky130_fd_sc_hd__buf_1
xbuf_trim0 ltrim0 vss vss vddd vddd trim0 sky130_fd_sc_hd__buf_1
xbuf_trim1 ltrim1 vss vss vddd vddd trim1 sky130_fd_sc_hd__buf_1
xbuf_en len vss vss vddd vddd en sky130_fd_sc_hd__buf_1
xbuf_d0 ld0 vss vss vddd vddd d0 sky130_fd_sc_hd__buf_1
xbuf_d1 ld1 vss vss vddd vddd d1 sky130_fd_sc_hd__buf_1
xbuf_d2 ld2 vss vss vddd vddd d2 sky130_fd_sc_hd__buf_1
xbuf_div_rst_n ldiv_rst_n vss vss vddd vddd div_rst_n sky130_fd_sc_hd__buf_1

* LOGIC INPUTS
cw_q0 q0 vss 5f $ 25 um of metal 2 to the logic
cw_q1 q1 vss 5f $ 25 um of metal 2 to the logic
cw_q2 q2 vss 5f $ 25 um of metal 2 to the logic
cw_q3 q3 vss 5f $ 25 um of metal 2 to the logic
cw_q4 q4 vss 5f $ 25 um of metal 2 to the logic
cw_q5 q5 vss 5f $ 25 um of metal 2 to the logic
cw_q6 q6 vss 5f $ 25 um of metal 2 to the logic
cw_q7 q7 vss 5f $ 25 um of metal 2 to the logic
cw_q8 q8 vss 5f $ 25 um of metal 2 to the logic
cw_q9 q9 vss 5f $ 25 um of metal 2 to the logic
cw_q10 q10 vss 5f $ 25 um of metal 2 to the logic
cw_q11 q11 vss 5f $ 25 um of metal 2 to the logic
cw_q12 q12 vss 5f $ 25 um of metal 2 to the logic
cw_q13 q13 vss 5f $ 25 um of metal 2 to the logic
cw_q14 q14 vss 5f $ 25 um of metal 2 to the logic
cw_q15 q15 vss 5f $ 25 um of metal 2 to the logic
cw_q16 q16 vss 5f $ 25 um of metal 2 to the logic

xanalog ref_in div_rst_n en trim0 trim1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13
+ f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37
+ f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61
+ f62 f63 p0 p1 p2 p3 p4 s0 s1 s2 d0 d1 d2 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 clk_out vdda vddd vss pll_analog
.ends pll_top
