.subckt kinvo_core_tx TANKP TANKN VARP VARN VDDA VSSA IBIAS EN ENB VTUNE CODE0 CODE1 CODE2 VBN
xpair TANKP TANKN VGB TAIL VSSA kinvo_pair
xtail VDDA VSSA IBIAS EN ENB TAIL VGB VBN kinvo_tail
xvar VARP VARN VTUNE VSSA kinvo_var_tx
xbank TANKP TANKN CODE0 CODE1 CODE2 EN ENB VDDA VSSA kinvo_bank
.ends kinvo_core_tx
