.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends inverter

.subckt follower in out vdd vss
xn vdd in out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr out vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xr_top vdd
+ in vss sky130_fd_pr__res_high_po w=0.35 l=10 $ pull-up on r0
.ends follower

.subckt tank a b ct
r_a a ct 1.66
r_b ct b 1.66
l_a a b 1n
c_ab a b 10f
.ends tank

.subckt divider top mid vss
xr_hi top mid vss sky130_fd_pr__res_high_po_0p35 l=12
xr_lo mid top vss sky130_fd_pr__res_high_po_0p69 l=8
.ends divider

.subckt two_blocks a y vdda vddd vss
xfirst a mid vddd vss inverter
xsecond mid y vdda vss follower
xthird vddd a vss divider
xcoil y mid vdda tank
xdecap vddd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends two_blocks
