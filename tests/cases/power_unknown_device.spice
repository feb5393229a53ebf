.subckt odd a y vdd vss
xd a vdd sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends odd

.subckt level a y vdd vss
xodd a y vdd vss odd
.ends level
