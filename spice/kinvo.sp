.subckt kinvo VDDA VSSA VDDD EN CLK_REF IBIAS VVARB VTUNE CODE0 CODE1 CODE2 TANKP TANKN CKP CKN READY TIMEOUT
xanalog TANKP TANKN VDDA VSSA IBIAS BIAS_EN BIAS_ENB VTUNE VVARB CODE0 CODE1 CODE2 DET_CLK DET_CLK_EN DET CKP CKN kinvo_analog

.include $ROOT/spice/kinvo_seq_io.sp
.ends kinvo
