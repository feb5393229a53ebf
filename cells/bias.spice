.subckt bias vdda vss en trim0 trim1 ib_dco ib_buf

* ENABLE AND TRIM LOGIC
Xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives switch gates only
Xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
Xnand0_pa t0on_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND of trim0 and en
Xnand0_pb t0on_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND
Xnand0_na t0on_b trim0 nand0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND
Xnand0_nb nand0_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND
Xnand1_pa t1on_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND of trim1 and en
Xnand1_pb t1on_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND
Xnand1_na t1on_b trim1 nand1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND
Xnand1_nb nand1_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum NAND

* BETA MULTIPLIER
Xsw_ref ref_src enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch, width scaled to its 5 uA so every branch drops the same
Xp_ref pb pb ref_src vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit mirror device, 5 uA at about 1.1 V. Wide for low vsg, short to keep pb light, since pb sets how fast the core settles
Xsw_mir mir_src enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch, as sw_ref
Xp_mir nb pb mir_src vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit mirror device
Xn_diode nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit NMOS, about 0.2 V overdrive at 5 uA, long for matching
Xn_degen pb nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74  $ K = 4 times n_diode
Xr_degen nr vss vss sky130_fd_pr__res_high_po w=0.69 l=29.8  $ 14.6 kOhm, sets 5 uA with K = 4

* START-UP
Xst_pullup st_gate vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ weak pull-up, 0.5 uA. At w=0.42 l=20 the ss model fails its parameter check
Xst_sense st_gate nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same W/L as n_diode, so it outruns the pull-up and releases st_pull at a tenth of the core current
Xst_pull pb st_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pb below its running point against p_ref, so every branch conducts whatever state the core is in
Xst_off st_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds start-up off while disabled

* DISABLE CLAMPS
Xoff_pb pb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks pb at vdda while disabled
Xoff_nb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks nb at vss while disabled

* OUTPUT MIRRORS
Xsw_dco dco_src enb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74  $ 16 x sw_ref for 80 uA
Xp_dco ib_dco pb dco_src vdda sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=4.64 ps=21.22  $ 16 units, 80 uA base
Xsw_trim0 trim0_src t0on_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x sw_ref for 10 uA
Xp_trim0 ib_dco pb trim0_src vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16  $ 2 units, trim0 adds 10 uA
Xsw_trim1 trim1_src t1on_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 x sw_ref for 20 uA
Xp_trim1 ib_dco pb trim1_src vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74  $ 4 units, trim1 adds 20 uA
Xsw_buf buf_src enb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=11.16  $ 10 x sw_ref for 50 uA
Xp_buf ib_buf pb buf_src vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.48  $ 10 units, 50 uA

* WIRE LOADS
cw_ib_dco ib_dco vss 15f  $ 150 um of metal 3 to dco_core
cw_ib_buf ib_buf vss 10f  $ 100 um of metal 3 to clkbuf

.ends bias
