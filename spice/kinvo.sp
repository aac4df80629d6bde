.subckt kinvo VDDA VSSA VDDD EN CLK_REF IBIAS VVARB VTUNE CODE0 CODE1 CODE2 TANKP TANKN CKP CKN READY TIMEOUT
xanalog TANKP TANKN VDDA VSSA IBIAS BIAS_EN BIAS_ENB VTUNE VVARB CODE0 CODE1 CODE2 DET_CLK DET_CLK_EN DET CKP CKN kinvo_analog

* input buffers
xbuf_en EN VSSA VSSA VDDD VDDD en_d sky130_fd_sc_hd__buf_1
xbuf_clk clk_gated VSSA VSSA VDDD VDDD clk_d sky130_fd_sc_hd__buf_1
xbuf_clkdet clk_gated VSSA VSSA VDDD VDDD DET_CLK sky130_fd_sc_hd__buf_2

* reference clock gated by EN, so nothing behind the gate toggles in power-down
* the latch is transparent while CLK_REF is low, so an EN edge never cuts a clock pulse short
xgate_clk CLK_REF en_d VSSA VSSA VDDD VDDD clk_gated sky130_fd_sc_hd__dlclkp_1
xbuf_det DET VSSA VSSA VDDD VDDD det_d sky130_fd_sc_hd__buf_1

* sequencer
.model kinvo_seq_cosim d_cosim simulation="$ROOT/build/cosim/kinvo_seq.so"
.model kinvo_seq_in adc_bridge(in_low={0.3*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model kinvo_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
ain [clk_d en_d det_d] [seq_clk seq_en seq_det] kinvo_seq_in
aseq [seq_det seq_en seq_clk] [seq_timeout seq_ready seq_det_clk_en seq_bias_en] kinvo_seq_cosim
aout [seq_bias_en seq_det_clk_en seq_ready seq_timeout] [bias_en_d det_clk_en_d ready_d timeout_d] kinvo_seq_out

* output drivers
xdrv_bias bias_en_d VSSA VSSA VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_4
xdrv_biasb bias_en_d VSSA VSSA VDDD VDDD BIAS_ENB sky130_fd_sc_hd__inv_4
xdrv_clken det_clk_en_d VSSA VSSA VDDD VDDD DET_CLK_EN sky130_fd_sc_hd__buf_2
xdrv_ready ready_d VSSA VSSA VDDD VDDD READY sky130_fd_sc_hd__buf_2
xdrv_timeout timeout_d VSSA VSSA VDDD VDDD TIMEOUT sky130_fd_sc_hd__buf_2

* wire load estimates
cwbias BIAS_EN VSSA 30f
cwbiasb BIAS_ENB VSSA 30f
cwclken DET_CLK_EN VSSA 10f
cwdetclk DET_CLK VSSA 10f
.ends kinvo
