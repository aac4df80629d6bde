.subckt kinvo_core TANKP TANKN VDDA VSSA IBIAS EN ENB VTUNE VVARB CODE0 CODE1 CODE2 VBN
xpair TANKP TANKN VGB TAIL VSSA kinvo_pair
xtail VDDA VSSA IBIAS EN ENB TAIL VGB VBN kinvo_tail
xvar TANKP TANKN VTUNE VVARB VSSA kinvo_var
xbank TANKP TANKN CODE0 CODE1 CODE2 EN ENB VDDA VSSA kinvo_bank
.ends kinvo_core
