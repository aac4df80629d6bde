* flat core as an extraction writes it, devices renumbered
.subckt kinvo_core TANKP TANKN VDDA VSSA IBIAS EN ENB VTUNE VVARB CODE0 CODE1 CODE2 VBN
X0 TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X1 xpair_gatep TANKN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2 VSSA TAIL sky130_fd_pr__cap_mim_m3_1
+ w=30 l=30
X3 TAIL xpair_gatep VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15
C0 TAIL VSSA 3f
.ends
