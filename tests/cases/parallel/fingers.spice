* two-finger input device, a swapped finger, a lone device and three capacitor units
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=0.42 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.3 ps=2.4 w=0.42 l=0.15
X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.84 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 b a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.3
C0 a vss 1.5e-15
.ends
