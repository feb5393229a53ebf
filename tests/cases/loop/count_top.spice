* counting case
.include count_cells.spice
xa in out vdd 0 pair
xb out in2 vdd 0 pair
m1 a b 0 0 nmos_plain w=1 l=1
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.end
