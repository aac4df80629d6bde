* analog macro of the transformer variant, on in DC analyses and enabled at ton in transients
ven en_src 0 dc {vdd} pwl(0 0 {ton} 0 {ton + 100p} {vdd})
ren en_src en 1k
venb enb_src 0 dc 0 pwl(0 {vdd} {ton} {vdd} {ton + 100p} 0)
renb enb_src enb 1k
vclk clk 0 0
vclken clken 0 0
xdut tankp tankn varp varn vdda 0 ibias en enb vtune code0 code1 code2 clk clken det ckp ckn kinvo_analog_tx
