* analog macro of the transformer variant, on from its operating point, with the tank kicked once
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
vclk clk 0 0
vclken clken 0 0
xdut tankp tankn varp varn vdda 0 ibias en enb vtune code0 code1 code2 clk clken det ckp ckn kinvo_analog_tx
ikick tankp tankn pulse(0 10m 0.5n 20p 20p 200p 1)
