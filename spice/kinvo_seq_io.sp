* The digital wrapper (rtl/kinvo_digital.sv) is co-simulated. Its input buffers and output
* drivers are repeated as kit cells at the bridges, so that no ideal source drives the analog
* macro and the ports see the cells' loads and edges.

* input buffers
xbuf_en EN VSSA VSSA VDDD VDDD en_d sky130_fd_sc_hd__buf_1
xbuf_det DET VSSA VSSA VDDD VDDD det_d sky130_fd_sc_hd__buf_1
cwen en_d VSSA 27f $ EN net of the routed wrapper: clock gate, bias drivers, three reset pins

* The clock gate's Verilog model has no setup time. A rising EN is bridged 46 ps later than
* the clock, the setup of dlclkp_1 at tt with this load (a 1 ps sweep of EN against CLK_REF),
* so that an EN inside the setup window misses the edge as the cell does.
* The wrapper's outputs follow its inputs by 1 ns, about its delay at tt in the routed
* netlist from CLK_REF to the drivers' inputs (1.19 ns for READY, 0.6 ns for DET_CLK). BIAS_EN,
* a feedthrough, comes as late.
* Every delay is a fraction of a picosecond off a whole number. An event that fell a whole
* number of 4 ps steps after another event or a source's corner stopped the transient with a
* timestep too small, because the step then left to reach it was one rounding error long.
.model kinvo_digital d_cosim simulation="$ROOT/build/cosim/kinvo_digital.so" delay=1.0004n
.model kinvo_digital_in adc_bridge(in_low={0.3*vdd} in_high={0.6*vdd} rise_delay=10.3p fall_delay=10.3p)
.model kinvo_digital_en adc_bridge(in_low={0.3*vdd} in_high={0.6*vdd} rise_delay=56.3p fall_delay=10.3p)
.model kinvo_digital_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
ain [CLK_REF det_d] [dig_clk dig_det] kinvo_digital_in
aen [en_d] [dig_en] kinvo_digital_en
adigital [dig_det dig_en dig_clk] [dig_timeout dig_ready dig_det_clk_en dig_det_clk dig_bias_en] kinvo_digital
aout [dig_bias_en dig_det_clk dig_det_clk_en dig_ready dig_timeout] [bias_en_d det_clk_d det_clk_en_d ready_d timeout_d] kinvo_digital_out

* output drivers, the wrapper's cells (its inverter makes BIAS_ENB here, see kinvo_seq_cosim.sv)
xdrv_bias bias_en_d VSSA VSSA VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_4
xdrv_biasb bias_en_d VSSA VSSA VDDD VDDD BIAS_ENB sky130_fd_sc_hd__inv_4
xdrv_detclk det_clk_d VSSA VSSA VDDD VDDD DET_CLK sky130_fd_sc_hd__buf_2
xdrv_clken det_clk_en_d VSSA VSSA VDDD VDDD DET_CLK_EN sky130_fd_sc_hd__buf_2
xdrv_ready ready_d VSSA VSSA VDDD VDDD READY sky130_fd_sc_hd__buf_2
xdrv_timeout timeout_d VSSA VSSA VDDD VDDD TIMEOUT sky130_fd_sc_hd__buf_2

* wire load estimates
cwbias BIAS_EN VSSA 30f
cwbiasb BIAS_ENB VSSA 30f
cwclken DET_CLK_EN VSSA 10f
cwdetclk DET_CLK VSSA 10f
