.subckt clkbuf inp inn ib clk_out clk_div vdda vddd vss

* BIAS
Xr_cm ib ref_gate vss sky130_fd_pr__res_high_po w=0.69 l=6  $ 3.4 kOhm, lifts ib 0.17 V above the diode so it can bias the input pair
Xn_ref ref_gate ref_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 uA reference diode, one finger of the tail
Xr_gate_p ib gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 kOhm, input high-pass corner near 130 MHz
Xr_gate_n ib gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20  $ as r_gate_p
Xfilter_cm ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, keeps the tank's common-mode ripple off the gates

* INPUT COUPLING
Xcc_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF, small load on the tank, 60% of its swing reaches the gate
Xcc_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as xcc_p

* CML STAGE
Xn_tail tail ref_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=11.6 ps=20.18  $ 40 x n_ref, about 1.8 mA
Xn_in_p cml_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9  $ wide enough to steer the whole tail with 0.7 V at the gate
Xn_in_n cml_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9  $ as n_in_p
Xr_load_p vdda cml_p vss sky130_fd_pr__res_high_po w=2 l=1.8  $ 490 Ohm with its heads. The 0.95 V swing keeps inv1 switching at ss and -40 C
Xr_load_n vdda cml_n vss sky130_fd_pr__res_high_po w=2 l=1.8  $ as r_load_p

* LEVEL SHIFT TO VDDD
Xcl_p cml_p in_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, about ten times the inverter input
Xcl_n cml_n in_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xcl_p
Xr_fb_a in_a x_a vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 41 kOhm, self-bias at the trip point
Xr_fb_b in_b x_b vss sky130_fd_pr__res_high_po w=0.35 l=40  $ as r_fb_a

* CMOS PATH A TO THE SPINE
Xinv1a_p x_a in_a vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ self-biased, trip point near mid-rail
Xinv1a_n x_a in_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ self-biased, fanout 2 into inv2a
Xinv2a_p y_a x_a vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=21.16  $ fanout 2.5
Xinv2a_n y_a x_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16  $ fanout 2.5
Xinv3a_p z_a y_a vddd vddd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=11.74 ps=11.74  $ fanout 3, full swing at ss and 3.8 GHz
Xinv3a_n z_a y_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=21.16  $ fanout 3
Xinv4a_p clk_out z_a vddd vddd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=5.22 ps=21.8  $ spine driver, 1.3 V of swing into 0.51 pF at ss and 3.8 GHz
Xinv4a_n clk_out z_a vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9  $ spine driver, fanout 4

* CMOS PATH B TO THE DIVIDER
Xinv1b_p x_b in_b vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ as inv1a
Xinv1b_n x_b in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as inv1a
Xinv2b_p y_b x_b vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=11.16  $ half of inv2a, its load is only inv3b
Xinv2b_n y_b x_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of inv2a
Xinv3b_p clk_div y_b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16  $ divider tap, a few fF of TSPC input
Xinv3b_n clk_div y_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ divider tap

* DUTY-CYCLE CORRECTION
Xr_sense clk_out sense vss sky130_fd_pr__res_high_po w=0.35 l=5  $ 6 kOhm, with xc_sense 6 ns of averaging, short enough to keep the loop damped
Xc_sense sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
Xr_half_top vddd half vss sky130_fd_pr__res_high_po w=0.35 l=200  $ vddd/2 reference, 4.5 uA
Xr_half_bot half vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ vddd/2 reference
Xc_half half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, quiets the reference
Xn_ota_tail ota_tail ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1.3 uA from the CML reference
Xn_ota_ref ota_mirror half ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold leaves headroom for the tail at 0.9 V input
Xn_ota_sense vc sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as n_ota_ref
Xp_ota_diode ota_mirror ota_mirror vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load, long for gain
Xp_ota_out vc ota_mirror vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p_ota_diode
Xc_int vc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF integrator, the loop settles in about 100 ns
Xn_follow vddd vc vc_shift vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74  $ source follower, so xc_int integrates without a resistive load
Xn_follow_bias vc_shift ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1.3 uA, keeps the follower in weak inversion
Xr_dcc vc_shift in_a vss sky130_fd_pr__res_high_po w=0.35 l=86  $ 87 kOhm, moves in_a about 0.1 V over the vc range

* WIRE LOADS
cw_inp inp vss 3f $ 60 um of metal 4 from the tank
cw_inn inn vss 3f $ 60 um of metal 4 from the tank
cw_out clk_out vss 4f $ 40 um of metal 3 to the cell edge

.ends clkbuf
