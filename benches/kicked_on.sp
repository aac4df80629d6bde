* analog macro, on from its operating point, with the tank kicked once
* Benches that judge no start-up use this in place of analog_on.sp and seed.sp. The bias starts
* settled, and a 2 pC kick across the tank, about one settled swing, starts the oscillation at
* once. The frequency then settles with a time constant of about 20 ns (tt, code 3 at VTUNE 0.9 V:
* 0.9 MHz between 40 and 60 ns); each bench prints the drift over its last 20 ns.
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
vclk clk 0 0
vclken clken 0 0
xdut tankp tankn vdda 0 ibias en enb vtune vvarb code0 code1 code2 clk clken det ckp ckn kinvo_analog
ikick tankp tankn pulse(0 10m 0.5n 20p 20p 200p 1)
