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

* SPLIT GATE BIAS ON VDDD
Xn_bias_mirror vbp ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84  $ about 20 uA from the CML reference
Xp_bias_diode vbp vbp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inv1 PMOS replica, vbp sits one threshold below vddd
Xp_bias_mirror vbn vbp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copies the 20 uA into the NMOS replica
Xn_bias_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inv1 NMOS replica, vbn sits one threshold above vss
Xc_vbp vbp vddd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, holds vbp against the gate kicks
Xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xc_vbp

* LEVEL SHIFT TO VDDD
Xcl_ap cml_p in_ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, about ten times the gate it drives
Xcl_an cml_p in_an sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xcl_ap
Xcl_bp cml_n in_bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xcl_ap
Xcl_bn cml_n in_bn sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xcl_ap
Xr_bias_ap vbp_a in_ap vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 41 kOhm, corner near 40 MHz
Xr_bias_an vbn in_an vss sky130_fd_pr__res_high_po w=0.35 l=40  $ as r_bias_ap
Xr_bias_bp vbp in_bp vss sky130_fd_pr__res_high_po w=0.35 l=40  $ as r_bias_ap
Xr_bias_bn vbn in_bn vss sky130_fd_pr__res_high_po w=0.35 l=40  $ as r_bias_ap

* CMOS PATH A TO THE SPINE
Xinv1a_p x_a in_ap vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ gate biased one threshold below vddd, so the stage needs no trip point between the thresholds
Xinv1a_n x_a in_an vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gate biased one threshold above vss
Xinv2a_p y_a x_a vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=21.16  $ fanout 2.5
Xinv2a_n y_a x_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16  $ fanout 2.5
Xinv3a_p z_a y_a vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ fanout 2.8
Xinv3a_n z_a y_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16  $ fanout 2.8
Xinv4a_p clk_out z_a vddd vddd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=4.06 ps=20.64  $ spine driver, 1.3 V of swing into 0.51 pF at ss and 3.5 GHz. Smaller would cost swing, larger the 8 mW budget
Xinv4a_n clk_out z_a vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=18.32  $ spine driver

* CMOS PATH B TO THE DIVIDER
Xinv1b_p x_b in_bp vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ as inv1a
Xinv1b_n x_b in_bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as inv1a
Xinv2b_p y_b x_b vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=11.16  $ half of inv2a, its load is only inv3b
Xinv2b_n y_b x_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of inv2a
Xinv3b_p clk_div y_b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16  $ divider tap, a few fF of TSPC input
Xinv3b_n clk_div y_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ divider tap

* DUTY-CYCLE CORRECTION
Xr_sense clk_out sense vss sky130_fd_pr__res_high_po w=0.35 l=5  $ 6 kOhm, with xc_sense 6 ns of averaging, short enough to keep the loop damped
Xc_sense sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
Xr_half_top vddd half vss sky130_fd_pr__res_high_po w=0.35 l=208  $ 0.48 vddd. The loop nulls the mean of clk_out, which sits 2% above its duty cycle because the rise is slower than the fall
Xr_half_bot half vss vss sky130_fd_pr__res_high_po w=0.35 l=192  $ with r_half_top, 4.5 uA
Xc_half half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, quiets the reference
Xn_ota_tail ota_tail ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.84 ps=2.84  $ about 2.6 uA, slews the integrator at 5 mV/ns
Xn_ota_sense ota_mirror sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold leaves headroom for the tail at 0.9 V input
Xn_ota_ref vc half ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as n_ota_sense
Xp_ota_diode ota_mirror ota_mirror vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load, long for gain
Xp_ota_out vc ota_mirror vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p_ota_diode
Xc_int vc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF integrator

* PATH A PMOS BIAS UNDER CORRECTION
Xn_dcc_base vbp_a ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 5 uA, keeps the replica on at the bottom of the vc range
Xn_dcc vbp_a vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds 0 to about 20 uA over the vc range
Xp_dcc_diode vbp_a vbp_a vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p_bias_diode
Xc_vbp_a vbp_a vddd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ as xc_vbp

* WIRE LOADS
cw_inp inp vss 3f $ 60 um of metal 4 from the tank
cw_inn inn vss 3f $ 60 um of metal 4 from the tank
cw_out clk_out vss 4f $ 40 um of metal 3 to the cell edge

.ends clkbuf
