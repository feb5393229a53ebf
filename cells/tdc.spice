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
.ends tdc_stage_fast

.subckt tdc_stage_slow a y vddd vss
xi1 a mid vddd vss tdc_inv_line
xi2 mid y vddd vss tdc_inv_line
xpl mid_load mid vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ gate load, with the NMOS below sets the 10 ps step
xnl mid_load mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ gate load, two thirds of a line inverter input
.ends tdc_stage_slow

* ARBITER
* Each tap sees only an inverter, so the latch state never loads the lines
* and the line delays do not depend on which side won upstream.
.subckt tdc_arbiter a b ref_first div_first vddd vss
xia a na vddd vss tdc_inv_line
xib b nb vddd vss tdc_inv_line
xla na div_first ref_first vddd vss tdc_nor
xlb nb ref_first div_first vddd vss tdc_nor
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

* TDC
.subckt tdc ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vddd vss

* INPUTS
xref_in ref ref_b vddd vss tdc_inv_port
xdiv_in div div_b vddd vss tdc_inv_port
xref_fw ref_b ref_i vddd vss tdc_inv
xdiv_fw div_b div_i vddd vss tdc_inv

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
xclr cd2 cd5 clr_n vddd vss tdc_nand

* EDGE CAPTURE
xcap_ref ref_i clr_n ref_y vddd vss tdc_capture
xcap_div div_i clr_n div_y vddd vss tdc_capture
xref_s1 ref_y ref_yb vddd vss tdc_inv
xdiv_s1 div_y div_yb vddd vss tdc_inv
xref_s2 ref_yb rs vddd vss tdc_inv_drive
xdiv_s2 div_yb ds vddd vss tdc_inv_drive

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

* ARBITERS
xa0 rl8 dl8 r0 d0 vddd vss tdc_arbiter
xa1 rl7 dl7 r1 d1 vddd vss tdc_arbiter
xa2 rl6 dl6 r2 d2 vddd vss tdc_arbiter
xa3 rl5 dl5 r3 d3 vddd vss tdc_arbiter
xa4 rl4 dl4 r4 d4 vddd vss tdc_arbiter
xa5 rl3 dl3 r5 d5 vddd vss tdc_arbiter
xa6 rl2 dl2 r6 d6 vddd vss tdc_arbiter
xa7 rl1 dl1 r7 d7 vddd vss tdc_arbiter
xa8 rs ds r8 d8 vddd vss tdc_arbiter
xa9 ru1 du1 r9 d9 vddd vss tdc_arbiter
xa10 ru2 du2 r10 d10 vddd vss tdc_arbiter
xa11 ru3 du3 r11 d11 vddd vss tdc_arbiter
xa12 ru4 du4 r12 d12 vddd vss tdc_arbiter
xa13 ru5 du5 r13 d13 vddd vss tdc_arbiter
xa14 ru6 du6 r14 d14 vddd vss tdc_arbiter
xa15 ru7 du7 r15 d15 vddd vss tdc_arbiter
xa16 ru8 du8 r16 d16 vddd vss tdc_arbiter

* RETIMING
xf0 d0 ck q0 vddd vss tdc_flop
xf1 d1 ck q1 vddd vss tdc_flop
xf2 d2 ck q2 vddd vss tdc_flop
xf3 d3 ck q3 vddd vss tdc_flop
xf4 d4 ck q4 vddd vss tdc_flop
xf5 d5 ck q5 vddd vss tdc_flop
xf6 d6 ck q6 vddd vss tdc_flop
xf7 d7 ck q7 vddd vss tdc_flop
xf8 d8 ck q8 vddd vss tdc_flop
xf9 d9 ck q9 vddd vss tdc_flop
xf10 d10 ck q10 vddd vss tdc_flop
xf11 d11 ck q11 vddd vss tdc_flop
xf12 d12 ck q12 vddd vss tdc_flop
xf13 d13 ck q13 vddd vss tdc_flop
xf14 d14 ck q14 vddd vss tdc_flop
xf15 d15 ck q15 vddd vss tdc_flop
xf16 d16 ck q16 vddd vss tdc_flop

* ARBITER BALANCE
* The ref side of each latch carries the same gate load as the flop on the div side.
xb0 r0 rb0 vddd vss tdc_inv
xb1 r1 rb1 vddd vss tdc_inv
xb2 r2 rb2 vddd vss tdc_inv
xb3 r3 rb3 vddd vss tdc_inv
xb4 r4 rb4 vddd vss tdc_inv
xb5 r5 rb5 vddd vss tdc_inv
xb6 r6 rb6 vddd vss tdc_inv
xb7 r7 rb7 vddd vss tdc_inv
xb8 r8 rb8 vddd vss tdc_inv
xb9 r9 rb9 vddd vss tdc_inv
xb10 r10 rb10 vddd vss tdc_inv
xb11 r11 rb11 vddd vss tdc_inv
xb12 r12 rb12 vddd vss tdc_inv
xb13 r13 rb13 vddd vss tdc_inv
xb14 r14 rb14 vddd vss tdc_inv
xb15 r15 rb15 vddd vss tdc_inv
xb16 r16 rb16 vddd vss tdc_inv

.ends tdc
