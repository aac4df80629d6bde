.subckt kinvo_core_tx TANKP TANKN VARP VARN VDDA VSSA IBIAS EN ENB VTUNE CODE0 CODE1 CODE2 VBN
xpair TANKP TANKN VGB TAIL VSSA kinvo_pair
xtail VDDA VSSA IBIAS EN ENB TAIL VGB VBN kinvo_tail
xvar VARP VARN VTUNE VSSA kinvo_var_tx
xbank TANKP TANKN CODE0 CODE1 CODE2 EN ENB VDDA VSSA kinvo_bank

* centring cap beside the bank's, floating and antiparallel as the bank's
xf1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ brings code 7 at VTUNE 0.9 V under 2.5 GHz at ss_cold
xf2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ the antiparallel half
.ends kinvo_core_tx
