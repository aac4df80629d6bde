.subckt kinvo_tx VDDA VSSA VDDD EN CLK_REF IBIAS VTUNE CODE0 CODE1 CODE2 TANKP TANKN VARP VARN CKP CKN READY TIMEOUT
xanalog TANKP TANKN VARP VARN VDDA VSSA IBIAS BIAS_EN BIAS_ENB VTUNE CODE0 CODE1 CODE2 DET_CLK DET_CLK_EN DET CKP CKN kinvo_analog_tx

.include $ROOT/spice/kinvo_seq_io.sp
.ends kinvo_tx
