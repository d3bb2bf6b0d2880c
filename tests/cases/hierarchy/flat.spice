* the same chain as one flat extracted subcircuit, switch in two fingers
.subckt chain a b c sw vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X2 a sw b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 b sw a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 c vdd b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
C0 a vss 1.2f
.ends
