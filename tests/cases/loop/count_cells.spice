.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15 $ continued line
.ends inv
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
xlvt mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends pair
