* three fingers of one device, drain and source alternating, beside a lone finger and a mim
.subckt cell A B G VSSA
X0 A G B VSSA sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.7 as=0.3 ps=2.0 w=2 l=0.15
X1 B G A VSSA sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.3 ps=2.0 w=2 l=0.15
X2 A G B VSSA sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.9 ps=4.7 w=2 l=0.15
X3 A G VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.7 as=0.6 ps=3.7 w=2 l=0.15
X4 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 A VSSA 1.5f
.ends
