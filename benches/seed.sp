* tank noise seed, 4kT/Rp in 40 ps samples, which still cover the band and keep the solver off a
* 4 ps breakpoint grid. It is taken at -40 C and Rp = 500 ohm, above any loaded tank here, because
* ngspice gives a deck no temperature to compute with, so the seed stays under thermal noise.
inoise tankp tankn dc 0 trrandom(2 40p 0 {sqrt(4 * 1.380649e-23 * 233.15 / 500 / 80p)} 0)
