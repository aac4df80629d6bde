* enable low, reference clock running
vddd vddd 0 {vdd}
ven en_src 0 0
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclk clk_src clk_ref 50
cready ready 0 10f
ctimeout timeout 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas_vdda) i(vmeas_ibias) i(vmeas_vvarb) i(vmeas_vtune) i(vcode0) i(vcode1) i(vcode2) i(vddd)
* with KLU the transformer variant stopped at 0.1 ps with a timestep too small at ff_hot
option sparse
tran 10p 200n 0 100p
wrdata pd.dat i(vmeas_vdda) i(vmeas_ibias) i(vmeas_vvarb) i(vmeas_vtune) i(vcode0) i(vcode1) i(vcode2) i(vddd)
.endc
