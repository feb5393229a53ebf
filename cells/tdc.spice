.subckt tdc ref div d0 d1 d2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vddd vss

* GATES
.subckt tdc_inv_port a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the unit, to give the port edge a sharp switching point
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, balanced rise and fall
.ends tdc_inv_port

.subckt tdc_inv a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit pull-up, twice the NMOS for balanced edges
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
.ends tdc_inv

.subckt tdc_inv_line a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ four times the unit, keeps threshold mismatch near 8 mV
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four times the unit, keeps threshold mismatch near 13 mV
.ends tdc_inv_line

.subckt tdc_inv_drive a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ drives two half-lines and an arbiter
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ half the PMOS for balanced edges
.ends tdc_inv_drive

.subckt tdc_inv_clock a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0 $ drives the clock inputs of 17 flops and the clear chain
xna y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ half the PMOS for balanced edges
.ends tdc_inv_clock

.subckt tdc_inv_control a y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0 $ feeds the sources of up to four switched loads, so the line stays at its rail while they charge
xna y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ half the PMOS for balanced edges
.ends tdc_inv_control

.subckt tdc_nand a b y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit pull-up
xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit pull-up
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
.ends tdc_nand

.subckt tdc_nor a b y vddd vss
xpa mid a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ two in series, large for a small latch offset
xpb y b mid vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ two in series, large for a small latch offset
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four times the unit, the minimum nfet has 56 mV of threshold mismatch
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four times the unit, the minimum nfet has 56 mV of threshold mismatch
.ends tdc_nor

* EDGE CAPTURE
* The set pulse lasts three inverter delays from the rising input edge, so a
* high level on div of any length sets the latch once and the clear wins after it.
.subckt tdc_capture x clr_n y vddd vss
xd1 x d1 vddd vss tdc_inv
xd2 d1 d2 vddd vss tdc_inv
xd3 d2 d3 vddd vss tdc_inv
xset x d3 set_n vddd vss tdc_nand
xhold set_n yb y vddd vss tdc_nand
xclear clr_n y yb vddd vss tdc_nand
.ends tdc_capture

* VERNIER STAGES
.subckt tdc_stage_fast a y vddd vss
xi1 a mid vddd vss tdc_inv_line
xi2 mid y vddd vss tdc_inv_line
cw_mid mid vss 0.2f $ 2 um of metal 1 between the two inverters
.ends tdc_stage_fast

.subckt tdc_stage_slow a y vddd vss
xi1 a mid vddd vss tdc_inv_line
xi2 mid y vddd vss tdc_inv_line
xpl mid_load mid vddd vddd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 ad=0.46 as=0.46 pd=3.74 ps=3.74 $ gate load, with the NMOS below sets the 10 ps step
xnl mid_load mid vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.46 as=0.46 pd=3.74 ps=3.74 $ gate load, 0.1 um under the line nfet to hold the step with the wire loads
cw_mid mid vss 0.3f $ 3 um of metal 1, the fast stage's 2 um and the run to the load
.ends tdc_stage_slow

* ARBITER
* Each tap sees only an inverter, so the latch state never loads the lines
* and the line delays do not depend on which side won upstream.
.subckt tdc_arbiter a b ref_first div_first vddd vss
xia a na vddd vss tdc_inv_line
xib b nb vddd vss tdc_inv_line
xla na div_first ref_first vddd vss tdc_nor
xlb nb ref_first div_first vddd vss tdc_nor

* Equal on both sides, so the latch keeps no preference.
cw_na na vss 0.4f $ 4 um of metal 1 from the ref tap inverter to the latch
cw_nb nb vss 0.4f $ 4 um of metal 1 from the div tap inverter to the latch
cw_ref_first ref_first vss 0.3f $ 3 um of metal 1 to the balance inverter
cw_div_first div_first vss 0.3f $ 3 um of metal 1 to the flop
.ends tdc_arbiter

* RETIMING FLOP
* True single-phase flop on ck, which rises at the falling reference edge.
.subckt tdc_flop d ck q vddd vss
xp1 n1 d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, two in series
xp2 x ck n1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, two in series
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xp3 y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within the 5 ns reference high time
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
xp4 qb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit pull-up
xn4 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the unit, two in series
xout qb q vddd vss tdc_inv_port
.ends tdc_flop

* DITHER STAGE
* A switched load is the slow stage's load inverter with its sources on the
* control lines. Off, both devices see a reversed or zero gate drive and only
* overlap and depletion charge remain, so the delay step tracks the vernier step.
.subckt tdc_load_switched a on_p on_n vddd vss
xpl out a on_p vddd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the step on two line inverters at tt, ss and ff
xnl out a on_n vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the step on two line inverters at tt, ss and ff
cw_out out vss 0.1f $ 1 um of metal 1 joining the drains
.ends tdc_load_switched

.subckt tdc_dither a y on_p0 on_n0 on_p1 on_n1 on_p2 on_n2 vddd vss
xi1 a mid vddd vss tdc_inv_line
xi2 a mid vddd vss tdc_inv_line
xl0 mid on_p0 on_n0 vddd vss tdc_load_switched
xl1a mid on_p1 on_n1 vddd vss tdc_load_switched
xl1b mid on_p1 on_n1 vddd vss tdc_load_switched
xl2a mid on_p2 on_n2 vddd vss tdc_load_switched
xl2b mid on_p2 on_n2 vddd vss tdc_load_switched
xl2c mid on_p2 on_n2 vddd vss tdc_load_switched
xl2d mid on_p2 on_n2 vddd vss tdc_load_switched
xout mid y vddd vss tdc_inv_drive
cw_mid mid vss 2f $ 20 um of metal 1 along the seven loads to the drive inverter
.ends tdc_dither

* FLOORPLAN
* The wire loads below assume 17 columns at an 8 um pitch, one for each arbiter
* with its flop and balance inverter. The ref line runs above that band and the
* div line below it, each stage beside the tap it drives. The ref front end (port,
* capture, dither) sits above the ref line at the middle column with the clock and
* clear chain, and the div front end mirrors it below the div line. Matched nets of
* the two sides get equal loads, and the q pins sit on the bottom edge.

* INPUTS
xref_in ref ref_b vddd vss tdc_inv_port
xdiv_in div div_b vddd vss tdc_inv_port
xref_fw ref_b ref_i vddd vss tdc_inv
xdiv_fw div_b div_i vddd vss tdc_inv
cw_ref ref vss 0.5f $ 5 um of metal 2 from the top edge
cw_div div vss 0.5f $ 5 um of metal 2 from the bottom edge
cw_ref_b ref_b vss 0.4f $ 4 um of metal 1 to the forward and clock inverters
cw_div_b div_b vss 0.4f $ 4 um of metal 1 to the forward and dummy inverters

* CLOCK AND CLEAR
* The clear follows the flop clock by two gates, so the flops hold the arbiter
* states before the lines start to reset.
xck1 ref_b ck_b vddd vss tdc_inv
xck_dummy div_b ck_dummy vddd vss tdc_inv $ matches the load of xck1 on ref_b
xck2 ck_b ck vddd vss tdc_inv_clock
xcd1 ck cd1 vddd vss tdc_inv
xcd2 cd1 cd2 vddd vss tdc_inv
xcd3 cd2 cd3 vddd vss tdc_inv
xcd4 cd3 cd4 vddd vss tdc_inv
xcd5 cd4 cd5 vddd vss tdc_inv
xcd6 cd5 cd6 vddd vss tdc_inv
xcd7 cd6 cd7 vddd vss tdc_inv
xclr cd2 cd7 clr_n vddd vss tdc_nand
cw_ck_b ck_b vss 0.3f $ 3 um of metal 1 to the clock driver
cw_ck ck vss 15f $ 150 um of metal 2, down to the arbiter band and along the 17 flops
cw_clr_n clr_n vss 4f $ 40 um of metal 2 to both capture latches, across both lines

* EDGE CAPTURE
xcap_ref ref_i clr_n ref_y vddd vss tdc_capture
xcap_div div_i clr_n div_y vddd vss tdc_capture
xref_s1 ref_y ref_yb vddd vss tdc_inv
xdiv_s1 div_y div_yb vddd vss tdc_inv
xref_s2 ref_yb ref_p vddd vss tdc_inv_drive
xdiv_s2 div_yb div_p vddd vss tdc_inv_drive
cw_ref_i ref_i vss 0.3f $ 3 um of metal 1
cw_div_i div_i vss 0.3f $ 3 um of metal 1
cw_ref_y ref_y vss 0.3f $ 3 um of metal 1
cw_div_y div_y vss 0.3f $ 3 um of metal 1
cw_ref_yb ref_yb vss 0.3f $ 3 um of metal 1
cw_div_yb div_yb vss 0.3f $ 3 um of metal 1
cw_ref_p ref_p vss 0.4f $ 4 um of metal 1 to the dither stage
cw_div_p div_p vss 0.4f $ 4 um of metal 1 to the dither stage

* DITHER
* The div side carries the same stage with every load held off, so d = 0 adds
* no offset.
xdn0 d0 on_n0 vddd vss tdc_inv_control
xdp0 on_n0 on_p0 vddd vss tdc_inv_control
xdn1 d1 on_n1 vddd vss tdc_inv_control
xdp1 on_n1 on_p1 vddd vss tdc_inv_control
xdn2 d2 on_n2 vddd vss tdc_inv_control
xdp2 on_n2 on_p2 vddd vss tdc_inv_control
xref_dither ref_p rs on_p0 on_n0 on_p1 on_n1 on_p2 on_n2 vddd vss tdc_dither
xdiv_dither div_p ds vss vddd vss vddd vss vddd vddd vss tdc_dither
cw_d0 d0 vss 0.5f $ 5 um of metal 2 from the top edge
cw_d1 d1 vss 0.5f $ 5 um of metal 2 from the top edge
cw_d2 d2 vss 0.5f $ 5 um of metal 2 from the top edge
cw_on_n0 on_n0 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads
cw_on_p0 on_p0 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads
cw_on_n1 on_n1 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads
cw_on_p1 on_p1 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads
cw_on_n2 on_n2 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads
cw_on_p2 on_p2 vss 1.5f $ 15 um of metal 1 from the control drivers along the loads

* LINE STARTS
* rs and ds run half a column each way and down or up to the line, and carry
* equal loads to keep the middle threshold at zero error.
cw_rs rs vss 1.8f $ 18 um of metal 1 from the ref dither stage to both half-lines and arbiter 8
cw_ds ds vss 1.8f $ 18 um of metal 1 from the div dither stage to both half-lines and arbiter 8

* UPPER HALF, DIV SLOW
xru1 rs ru1 vddd vss tdc_stage_fast
xru2 ru1 ru2 vddd vss tdc_stage_fast
xru3 ru2 ru3 vddd vss tdc_stage_fast
xru4 ru3 ru4 vddd vss tdc_stage_fast
xru5 ru4 ru5 vddd vss tdc_stage_fast
xru6 ru5 ru6 vddd vss tdc_stage_fast
xru7 ru6 ru7 vddd vss tdc_stage_fast
xru8 ru7 ru8 vddd vss tdc_stage_fast
xdu1 ds du1 vddd vss tdc_stage_slow
xdu2 du1 du2 vddd vss tdc_stage_slow
xdu3 du2 du3 vddd vss tdc_stage_slow
xdu4 du3 du4 vddd vss tdc_stage_slow
xdu5 du4 du5 vddd vss tdc_stage_slow
xdu6 du5 du6 vddd vss tdc_stage_slow
xdu7 du6 du7 vddd vss tdc_stage_slow
xdu8 du7 du8 vddd vss tdc_stage_slow
xru_end ru8 ru_end vddd vss tdc_inv_line $ load of a next stage
xdu_end du8 du_end vddd vss tdc_inv_line $ load of a next stage

* Each tap of one line gets the load of its partner on the other, so the step
* stays the difference of the stages alone.
cw_ru1 ru1 vss 1f $ 10 um of metal 1 from upper ref stage 1 to stage 2 and its tap
cw_ru2 ru2 vss 1f $ 10 um of metal 1 from upper ref stage 2 to stage 3 and its tap
cw_ru3 ru3 vss 1f $ 10 um of metal 1 from upper ref stage 3 to stage 4 and its tap
cw_ru4 ru4 vss 1f $ 10 um of metal 1 from upper ref stage 4 to stage 5 and its tap
cw_ru5 ru5 vss 1f $ 10 um of metal 1 from upper ref stage 5 to stage 6 and its tap
cw_ru6 ru6 vss 1f $ 10 um of metal 1 from upper ref stage 6 to stage 7 and its tap
cw_ru7 ru7 vss 1f $ 10 um of metal 1 from upper ref stage 7 to stage 8 and its tap
cw_ru8 ru8 vss 1f $ 10 um of metal 1 from upper ref stage 8 to the end load and its tap
cw_du1 du1 vss 1f $ 10 um of metal 1 from upper div stage 1 to stage 2 and its tap
cw_du2 du2 vss 1f $ 10 um of metal 1 from upper div stage 2 to stage 3 and its tap
cw_du3 du3 vss 1f $ 10 um of metal 1 from upper div stage 3 to stage 4 and its tap
cw_du4 du4 vss 1f $ 10 um of metal 1 from upper div stage 4 to stage 5 and its tap
cw_du5 du5 vss 1f $ 10 um of metal 1 from upper div stage 5 to stage 6 and its tap
cw_du6 du6 vss 1f $ 10 um of metal 1 from upper div stage 6 to stage 7 and its tap
cw_du7 du7 vss 1f $ 10 um of metal 1 from upper div stage 7 to stage 8 and its tap
cw_du8 du8 vss 1f $ 10 um of metal 1 from upper div stage 8 to the end load and its tap

* LOWER HALF, REF SLOW
xrl1 rs rl1 vddd vss tdc_stage_slow
xrl2 rl1 rl2 vddd vss tdc_stage_slow
xrl3 rl2 rl3 vddd vss tdc_stage_slow
xrl4 rl3 rl4 vddd vss tdc_stage_slow
xrl5 rl4 rl5 vddd vss tdc_stage_slow
xrl6 rl5 rl6 vddd vss tdc_stage_slow
xrl7 rl6 rl7 vddd vss tdc_stage_slow
xrl8 rl7 rl8 vddd vss tdc_stage_slow
xdl1 ds dl1 vddd vss tdc_stage_fast
xdl2 dl1 dl2 vddd vss tdc_stage_fast
xdl3 dl2 dl3 vddd vss tdc_stage_fast
xdl4 dl3 dl4 vddd vss tdc_stage_fast
xdl5 dl4 dl5 vddd vss tdc_stage_fast
xdl6 dl5 dl6 vddd vss tdc_stage_fast
xdl7 dl6 dl7 vddd vss tdc_stage_fast
xdl8 dl7 dl8 vddd vss tdc_stage_fast
xrl_end rl8 rl_end vddd vss tdc_inv_line $ load of a next stage
xdl_end dl8 dl_end vddd vss tdc_inv_line $ load of a next stage

cw_rl1 rl1 vss 1f $ 10 um of metal 1 from lower ref stage 1 to stage 2 and its tap
cw_rl2 rl2 vss 1f $ 10 um of metal 1 from lower ref stage 2 to stage 3 and its tap
cw_rl3 rl3 vss 1f $ 10 um of metal 1 from lower ref stage 3 to stage 4 and its tap
cw_rl4 rl4 vss 1f $ 10 um of metal 1 from lower ref stage 4 to stage 5 and its tap
cw_rl5 rl5 vss 1f $ 10 um of metal 1 from lower ref stage 5 to stage 6 and its tap
cw_rl6 rl6 vss 1f $ 10 um of metal 1 from lower ref stage 6 to stage 7 and its tap
cw_rl7 rl7 vss 1f $ 10 um of metal 1 from lower ref stage 7 to stage 8 and its tap
cw_rl8 rl8 vss 1f $ 10 um of metal 1 from lower ref stage 8 to the end load and its tap
cw_dl1 dl1 vss 1f $ 10 um of metal 1 from lower div stage 1 to stage 2 and its tap
cw_dl2 dl2 vss 1f $ 10 um of metal 1 from lower div stage 2 to stage 3 and its tap
cw_dl3 dl3 vss 1f $ 10 um of metal 1 from lower div stage 3 to stage 4 and its tap
cw_dl4 dl4 vss 1f $ 10 um of metal 1 from lower div stage 4 to stage 5 and its tap
cw_dl5 dl5 vss 1f $ 10 um of metal 1 from lower div stage 5 to stage 6 and its tap
cw_dl6 dl6 vss 1f $ 10 um of metal 1 from lower div stage 6 to stage 7 and its tap
cw_dl7 dl7 vss 1f $ 10 um of metal 1 from lower div stage 7 to stage 8 and its tap
cw_dl8 dl8 vss 1f $ 10 um of metal 1 from lower div stage 8 to the end load and its tap

* ARBITERS
xa0 rl8 dl8 rf0 df0 vddd vss tdc_arbiter
xa1 rl7 dl7 rf1 df1 vddd vss tdc_arbiter
xa2 rl6 dl6 rf2 df2 vddd vss tdc_arbiter
xa3 rl5 dl5 rf3 df3 vddd vss tdc_arbiter
xa4 rl4 dl4 rf4 df4 vddd vss tdc_arbiter
xa5 rl3 dl3 rf5 df5 vddd vss tdc_arbiter
xa6 rl2 dl2 rf6 df6 vddd vss tdc_arbiter
xa7 rl1 dl1 rf7 df7 vddd vss tdc_arbiter
xa8 rs ds rf8 df8 vddd vss tdc_arbiter
xa9 ru1 du1 rf9 df9 vddd vss tdc_arbiter
xa10 ru2 du2 rf10 df10 vddd vss tdc_arbiter
xa11 ru3 du3 rf11 df11 vddd vss tdc_arbiter
xa12 ru4 du4 rf12 df12 vddd vss tdc_arbiter
xa13 ru5 du5 rf13 df13 vddd vss tdc_arbiter
xa14 ru6 du6 rf14 df14 vddd vss tdc_arbiter
xa15 ru7 du7 rf15 df15 vddd vss tdc_arbiter
xa16 ru8 du8 rf16 df16 vddd vss tdc_arbiter

* RETIMING
xf0 df0 ck q0 vddd vss tdc_flop
xf1 df1 ck q1 vddd vss tdc_flop
xf2 df2 ck q2 vddd vss tdc_flop
xf3 df3 ck q3 vddd vss tdc_flop
xf4 df4 ck q4 vddd vss tdc_flop
xf5 df5 ck q5 vddd vss tdc_flop
xf6 df6 ck q6 vddd vss tdc_flop
xf7 df7 ck q7 vddd vss tdc_flop
xf8 df8 ck q8 vddd vss tdc_flop
xf9 df9 ck q9 vddd vss tdc_flop
xf10 df10 ck q10 vddd vss tdc_flop
xf11 df11 ck q11 vddd vss tdc_flop
xf12 df12 ck q12 vddd vss tdc_flop
xf13 df13 ck q13 vddd vss tdc_flop
xf14 df14 ck q14 vddd vss tdc_flop
xf15 df15 ck q15 vddd vss tdc_flop
xf16 df16 ck q16 vddd vss tdc_flop

cw_q0 q0 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q1 q1 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q2 q2 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q3 q3 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q4 q4 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q5 q5 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q6 q6 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q7 q7 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q8 q8 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q9 q9 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q10 q10 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q11 q11 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q12 q12 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q13 q13 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q14 q14 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q15 q15 vss 3f $ 30 um of metal 3 to the bottom edge
cw_q16 q16 vss 3f $ 30 um of metal 3 to the bottom edge

* ARBITER BALANCE
* The ref side of each latch carries the same gate load as the flop on the div side.
xb0 rf0 rb0 vddd vss tdc_inv
xb1 rf1 rb1 vddd vss tdc_inv
xb2 rf2 rb2 vddd vss tdc_inv
xb3 rf3 rb3 vddd vss tdc_inv
xb4 rf4 rb4 vddd vss tdc_inv
xb5 rf5 rb5 vddd vss tdc_inv
xb6 rf6 rb6 vddd vss tdc_inv
xb7 rf7 rb7 vddd vss tdc_inv
xb8 rf8 rb8 vddd vss tdc_inv
xb9 rf9 rb9 vddd vss tdc_inv
xb10 rf10 rb10 vddd vss tdc_inv
xb11 rf11 rb11 vddd vss tdc_inv
xb12 rf12 rb12 vddd vss tdc_inv
xb13 rf13 rb13 vddd vss tdc_inv
xb14 rf14 rb14 vddd vss tdc_inv
xb15 rf15 rb15 vddd vss tdc_inv
xb16 rf16 rb16 vddd vss tdc_inv

.ends tdc

