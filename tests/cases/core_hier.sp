* hierarchical core, tail capacitors one level down and one on a lookalike net
.subckt pair tankp tankn vgb tail vssa
xctail1 tail vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ top plate on the tail
xcc gate tankn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
.subckt kinvo_core TANKP TANKN VDDA VSSA IBIAS EN ENB VTUNE VVARB CODE0 CODE1 CODE2 VBN
xpair TANKP TANKN VGB TAIL VSSA pair
xother TANKP TANKN VGB OTHER VSSA pair
.ends
