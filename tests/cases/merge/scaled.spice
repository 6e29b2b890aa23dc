* pair, merged by scaling the first finger
.subckt pair out in mid top vss
X0 out in mid vss sg13_lv_nmos ad=5.1e-12 pd=3.204e-05 as=2.85e-12 ps=1.614e-05 w=1.5e-05 l=0.26u ng=3 pre_layout=0
X1 mid top vss rppd l=2.6u w=4u
C0 out vss 2e-15
C1 in out 5e-16
.ends pair
