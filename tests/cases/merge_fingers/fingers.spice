* fingers, extracted by Magic
.subckt fingers a b g h vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.6 ps=6 w=2 l=0.15
X8 a vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.8 ps=8 w=2 l=0.15
X5 a h b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.15
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=1.5 ps=15 w=2 l=0.15
Cw0 a b 1.02259e-14
X9 g h vss sky130_fd_pr__res_high_po_0p35 l=3.5
X6 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=3e-01
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=7
+ as=0.9 ps=9 w=2 l=0.15
Cw1 g vss
+ 2.5e-15
X7 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.15
Rw0 a a__1 0.178914
.ends fingers
