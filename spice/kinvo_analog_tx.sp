.subckt kinvo_analog_tx TANKP TANKN VARP VARN VDDA VSSA IBIAS EN ENB VTUNE CODE0 CODE1 CODE2 CLK CLKEN DET CKP CKN
xcore TANKP TANKN VARP VARN VDDA VSSA IBIAS EN ENB VTUNE CODE0 CODE1 CODE2 VBN kinvo_core_tx
xdet TANKP TANKN CLK CLKEN VBN DET VDDA VSSA kinvo_det
xbufp TANKP CKP EN ENB VDDA VSSA kinvo_buf
xbufn TANKN CKN EN ENB VDDA VSSA kinvo_buf

* wire load estimates
cwvbn VBN VSSA 20f
cwckp CKP VSSA 15f
cwckn CKN VSSA 15f
cwdet DET VSSA 5f
.ends kinvo_analog_tx
